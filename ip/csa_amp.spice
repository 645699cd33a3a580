* csa_amp: PMOS-input folded-cascode core amplifier of the charge-sensitive preamplifier.
* Ports: inn (inverting, detector and feedback), inp (non-inverting, vcm), out, ib (10 uA
* sourced into this pin by master_bias), vdd, vss.
* DC plan (ss, 1.62 V, -40 C): inputs at 0.28 V; pair V_SG about 1.16 V leaves the tail
* V_SD about 0.18 V, so the tail and the sinks run near weak inversion (V_DSAT about 0.1 V).
* Currents: tail 1.2 mA (pair 0.6 mA each, sized for white noise), sinks 0.75 mA each,
* output branches 0.15 mA each; biasing about 60 uA.  Total about 1.5 mA.
* Junction areas: ad = as = 0.29 um * W / 2 for multi-finger devices (shared diffusion),
* pd = ps = W + 2 * nf * 0.29 um.
.subckt csa_amp inn inp out ib vdd vss

* ---- local biases, all from the one input current ----
* vbn: ib diode, same L as the sinks, 1/75 of a sink's width -> 0.75 mA per sink.
XMbn   ib  ib  vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.3 as=2.3 pd=6.0 ps=6.0
* 20 uA pulled from the tail-bias diode (2 x the ib diode).
XMbt   vbt ib  vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.3 as=2.3 pd=11.3 ps=11.3
* 10 uA pulled from the PMOS-cascode bias diode.
XMbcp  vcp ib  vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.3 as=2.3 pd=6.0 ps=6.0
* vbt: tail-bias PMOS diode, 1/60 of the tail -> 1.2 mA tail.
XMtb   vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 W=16.7 L=0.5 nf=2 ad=2.42 as=2.42 pd=17.9 ps=17.9
* 10 uA into the NMOS-cascode bias diode (half the tail-bias diode).
XMbcn  vcn vbt vdd vdd sky130_fd_pr__pfet_01v8 W=8.35 L=0.5 nf=1 ad=2.42 as=2.42 pd=17.3 ps=17.3
* vcn: replica of a cascode at its current density (10 uA, W/15) over 15 kOhm of res_high_po:
* vcn = V_GS(cascode) + 0.15 V, so the sinks keep V_DS about 0.15 V at every corner.
XMdcn  vcn vcn rcn vss sky130_fd_pr__nfet_01v8 W=26.7 L=0.5 nf=3 ad=3.9 as=3.9 pd=28.4 ps=28.4
XRcn   rcn vss vss sky130_fd_pr__res_high_po W=1.41 L=68
* vcp: replica of a PMOS cascode (10 uA, W/15) under 35 kOhm: vcp = vdd - 0.35 V - V_SG(cascode),
* which leaves about 0.35 V of V_SD on the mirror devices.
XRcp   vdd rcp vss sky130_fd_pr__res_high_po W=1.41 L=150
XMdcp  vcp vcp rcp vdd sky130_fd_pr__pfet_01v8 W=5.34 L=0.5 nf=1 ad=1.55 as=1.55 pd=11.3 ps=11.3

* ---- tail: 1.2 mA at V_SD about 0.18 V at ss_cold ----
XMt    tail vbt vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058

* ---- input pair, n-well at the common source (no body effect, lower V_SG) ----
* W = 600 um, L = 0.3 um per side: gm about 12 mS at 0.6 mA, C_gs about Cdet/3.
XM1    foldl inp tail tail sky130_fd_pr__pfet_01v8 W=600 L=0.3 nf=60 ad=87 as=87 pd=635 ps=635
XM2    foldr inn tail tail sky130_fd_pr__pfet_01v8 W=600 L=0.3 nf=60 ad=87 as=87 pd=635 ps=635

* ---- folding sinks: 0.75 mA each, long for low 1/f, wide for V_DSAT about 0.1 V ----
XMs1   foldl ib vss vss sky130_fd_pr__nfet_01v8 W=600 L=1 nf=60 ad=87 as=87 pd=635 ps=635
XMs2   foldr ib vss vss sky130_fd_pr__nfet_01v8 W=600 L=1 nf=60 ad=87 as=87 pd=635 ps=635

* ---- NMOS cascodes: 0.15 mA each, short for a high fold-node pole, wide for V_DSAT < 0.1 V ----
XMc1   x     vcn foldl vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad=58 as=58 pd=423 ps=423
XMc2   out   vcn foldr vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad=58 as=58 pd=423 ps=423

* ---- PMOS wide-swing cascode mirror load ----
XMp1   pl  x   vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=11.6 pd=85 ps=85
XMp2   pr  x   vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=11.6 pd=85 ps=85
XMpc1  x   vcp pl  vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=4 ad=5.8 as=5.8 pd=42 ps=42
XMpc2  out vcp pr  vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=4 ad=5.8 as=5.8 pd=42 ps=42

* wire-load estimates (schematic only; dropped once drawn)
Cw_foldl foldl vss 20f  $ wire-load estimate
Cw_foldr foldr vss 20f  $ wire-load estimate
Cw_out   out   vss 10f  $ wire-load estimate
.ends csa_amp
