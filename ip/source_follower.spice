* source_follower: output stage into the 1 m cable.
* Ports: in (amp_out), out (cable), ib (10 uA sourced into this pin by master_bias), byp
* (high: the gate filter's bypass is closed; driven by master_bias), vdd, vss.
* A pfet_01v8_lvt follower with its n-well at its source (no body effect: gain near 0.94
* and a low V_SG), fed by a wide PMOS current source that keeps V_SD >= V_DSAT + 0.05 V at
* ss, 1.62 V, -40 C with out at 1.45 V (DC plan: stack 1.43 + 0.09 = 1.52 V).
* 1.0 mA: slew 1.0 mA / 115 pF = 8.7 V/us into the cable; gm about 20 mS, so the output
* resistance is near the line's 50 Ohm and back-terminates it.
* Noise: the 1 mA source is 100 times the 10 uA input; unfiltered, its bias (the ib diode's
* 1/f and master_bias's output noise) gave about 30 e of ENC at the far end.  The source's
* gate is filtered (5 Mohm into 40 pF, corner 0.8 kHz) and bypassed at power-up by a local
* signal from master_bias, as the tail bias of csa_amp is; the bias devices are long for low 1/f.
.subckt source_follower in out ib byp vdd vss
* ib diode, W/L = 8/4 (32 um2 for 1/f)
XMb   ib  ib  vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
* 20 uA pulled from the PMOS diode (2 x the ib diode)
XMbm  pb  ib  vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.3 as=2.3 pd=18.3 ps=18.3
* PMOS diode, 1/50 of the source: 1.0 mA
XMpd  pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
* gate filter of the source: 5 x 1 Mohm of res_high_po into a 4800 um2 pfet gate (40 pF,
* inverted at V_SG about 1 V); the resistor's own noise is 1.3 nV/rtHz at 160 kHz
XRf1  pb  rf1 vss sky130_fd_pr__res_high_po W=0.35 L=1000
XRf2  rf1 rf2 vss sky130_fd_pr__res_high_po W=0.35 L=1000
XRf3  rf2 rf3 vss sky130_fd_pr__res_high_po W=0.35 L=1000
XRf4  rf3 rf4 vss sky130_fd_pr__res_high_po W=0.35 L=1000
XRf5  rf4 pbf vss sky130_fd_pr__res_high_po W=0.35 L=1000
XMcf  vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 W=240 L=20 nf=1 ad=70 as=70 pd=481 ps=481
* power-up bypass of the filter: closed while byp (from master_bias) is high
* W=2 (not 0.42), as in csa_amp: enough conductance at ff_hot, where pb sits 1 V up
XMfb  pbf byp pb  vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current source: W/L = 1000/0.5 (the widest single device the models bin) puts it in
* moderate inversion, V_DSAT about 0.1 V
XMcs  out pbf vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
* follower: lvt, n-well tied to the source; W/L = 400/0.35
XMf   vss in  out out sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=58 pd=423 ps=423
Cw_out out vss 50f  $ wire-load estimate (output route to the pad)
.ends source_follower
