* csa_amp: core amplifier of the charge-sensitive preamplifier.
* PMOS-input folded cascode (pfet_01v8 pair, nfet_01v8 sinks and cascodes, pfet_01v8
* cascode mirror) followed by an nfet_01v8 common-source stage with Miller compensation.
* Ports: inn (inverting: detector and feedback), inp (non-inverting: vcm), out, ib
* (10 uA sourced into this pin by master_bias), vdd, vss.
*
* Why two stages: out rests at vcm = 0.28 V (reset closes out onto inn).  A single folded
* cascode there leaves its nfet cascodes about 0.1 V of V_DS over folding nodes at
* 0.15 V: measured 41-56 dB of open-loop gain, far under the 70 dB of the gain budget.
* Here the folded cascode ends on n1, which rests at V_GS of the second stage (0.6-0.85 V),
* so its cascodes have 0.4-0.6 V; the common-source stage swings out from 0.1 V to
* vdd - 0.25 V.  The CSA feedback factor is only Cf/Ct = 1/35, so the Miller capacitor is
* sized for a loop crossover near 20 MHz, not for unity gain.
* DC plan (ss, 1.62 V, -40 C): pair V_SG about 1.16 V with its n-well at the common source,
* tail V_SD about 0.18 V; folding nodes at V_GS(replica) + 0.2 V over 20 kOhm.
* Currents: tail 1.2 mA (0.6 mA a side), sinks 0.8 mA each, cascode branches 0.2 mA,
* second stage 0.15 mA, biasing 0.06 mA: 1.6 mA.
* Junction areas: ad = as = 0.29 um * W / 2 for multi-finger devices (shared diffusion),
* pd = ps = W + 2 * nf * 0.29 um.
.subckt csa_amp inn inp out ib vdd vss

* ---- local biases, all from the one input current ----
* ib diode: same L as the sinks, 1/80 of a sink's width -> 0.8 mA a sink
XMbn   ib  ib  vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
* 20 uA pulled from the tail-bias diode (2 x the ib diode)
XMbt   vbt ib  vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
* 10 uA pulled through the pfet cascode-bias replica
XMbcp  vcp ib  vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
* vbt: tail-bias pfet diode, 1/60 of the tail -> 1.2 mA tail
XMtb   vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 W=16.7 L=0.5 nf=2 ad=2.42 as=2.42 pd=17.9 ps=17.9
* 10 uA into the nfet cascode-bias replica (half the tail-bias diode)
XMbcn  vcn vbt vdd vdd sky130_fd_pr__pfet_01v8 W=8.35 L=0.5 nf=1 ad=2.42 as=2.42 pd=9.5 ps=9.5
* vcn: replica of a cascode at its current density (10 uA, W/20) over 20 kOhm of res_high_po:
* vcn = V_GS(cascode) + 0.2 V, so the sinks keep V_DS about 0.2 V at every corner
XMdcn  vcn vcn rcn vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XRcn   rcn vss vss sky130_fd_pr__res_high_po W=1.41 L=87
* vcp: replica of a pfet cascode (10 uA, W/20) under 25 kOhm: vcp = vdd - 0.25 V - V_SG,
* which leaves about 0.25 V of V_SD on the mirror devices (V_DSAT about 0.12 V)
XRcp   vdd rcp vss sky130_fd_pr__res_high_po W=1.41 L=108
XMdcp  vcp vcp rcp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.3 as=2.3 pd=8.6 ps=8.6

* ---- tail: 1.2 mA at V_SD about 0.18 V at ss_cold; the widest device the models bin ----
XMt    tail vbt vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058

* ---- input pair, n-well at the common source (no body effect, lower V_SG) ----
* W = 600 um, L = 0.3 um a side: gm about 9-12 mS at 0.6 mA, for white noise (DR3).
* inn drives the mirror-diode side, so n1 falls and out rises when inn falls.
XM1    foldl inn tail tail sky130_fd_pr__pfet_01v8 W=600 L=0.3 nf=60 ad=87 as=87 pd=635 ps=635
XM2    foldr inp tail tail sky130_fd_pr__pfet_01v8 W=600 L=0.3 nf=60 ad=87 as=87 pd=635 ps=635

* ---- folding sinks: 0.8 mA each, L = 1 for 1/f noise, wide for V_DSAT about 0.09 V ----
XMs1   foldl ib vss vss sky130_fd_pr__nfet_01v8 W=800 L=1 nf=80 ad=116 as=116 pd=846 ps=846
XMs2   foldr ib vss vss sky130_fd_pr__nfet_01v8 W=800 L=1 nf=80 ad=116 as=116 pd=846 ps=846

* ---- nfet cascodes: 0.2 mA each, weak inversion, 0.4-0.6 V of V_DS ----
XMc1   x     vcn foldl vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad=58 as=58 pd=423 ps=423
XMc2   n1    vcn foldr vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad=58 as=58 pd=423 ps=423

* ---- pfet low-voltage cascode mirror: wide so that x stays above the folding nodes at ss_cold ----
XMp1   pl  x   vdd vdd sky130_fd_pr__pfet_01v8 W=320 L=1 nf=32 ad=46 as=46 pd=339 ps=339
XMp2   pr  x   vdd vdd sky130_fd_pr__pfet_01v8 W=320 L=1 nf=32 ad=46 as=46 pd=339 ps=339
XMpc1  x   vcp pl  vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=16 ad=23 as=23 pd=169 ps=169
XMpc2  n1  vcp pr  vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=16 ad=23 as=23 pd=169 ps=169

* ---- second stage: nfet common source, pfet current source (1/8 of the tail: 0.15 mA) ----
* W/L = 20/0.5: V_GS 0.6-0.85 V sets n1 there; gm about 2 mS, gain about 30 dB
XMn2   out n1  vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMl2   out vbt vdd vdd sky130_fd_pr__pfet_01v8 W=125 L=0.5 nf=12 ad=18 as=18 pd=132 ps=132
* Miller capacitor, 2 pF (31 x 31 um MIM): GBW = gm1 / (2 pi Cc) about 600 MHz, so the loop
* crosses near 17 MHz at Cf/Ct = 1/35; the right-half-plane zero gm2/Cc sits near 160 MHz.
* Bottom plate on the low-impedance out.
XCc    n1  out sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

* wire-load estimates (schematic only; dropped once drawn)
Cw_foldl foldl vss 20f  $ wire-load estimate
Cw_foldr foldr vss 20f  $ wire-load estimate
Cw_n1    n1    vss 10f  $ wire-load estimate
Cw_out   out   vss 10f  $ wire-load estimate
.ends csa_amp
