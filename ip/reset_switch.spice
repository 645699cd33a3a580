* reset_switch: transmission gate with half-size dummies and a series res_high_po toward amp_out.
* Ports: a (the amplifier input, 'in'), b (amp_out), rst (high = closed), rst_b, vss, vdd.
* R_s = 1 MOhm: feedback zero 1/(2 pi R_s Cf) = 3.2 MHz, well under the loop crossover
* (design review DR1); discharge tau = R_s * Cf = 50 ns, so a 500 ns pulse is 10 tau.
* The gate sits at about 0.28 V: the nfet carries the reset, the pfet balances its charge
* injection; the dummies (half width, drain shorted to source, opposite phase) absorb the
* channel charge that each switch device dumps on either side.
* The pfets' n-well is tied to b (amp_out), not to vdd: a p+ junction on `a` reverse-biased
* to vdd leaked 1.5 pA each at 27 C (4.5 pA into `a` from the switch and its dummy, against
* the detector's 10 pA, more when hot).  With the well on b the junctions on `a` see zero
* volts at rest and during the reset, and amp_out takes the well's own leakage.
.subckt reset_switch a b rst rst_b vss vdd
* minimum devices: little charge to inject, little junction leakage on the input node
XMn   a   rst   m  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp   a   rst_b m  b   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half-size dummies on the input side (switched on the opposite phase)
XMnda a   rst_b a  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpda a   rst   a  b   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half-size dummies on the resistor side
XMndb m   rst_b m  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdb m   rst   m  b   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* R_s: 1 MOhm of res_high_po, 0.35 um wide: 325 ohm/sq x 3070 sq
XRs   m   b   vss sky130_fd_pr__res_high_po W=0.35 L=1000
* No wire-load estimate: drawn inside csa_core (layout/csa_core.tcl).
.ends reset_switch
