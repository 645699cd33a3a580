* source_follower: output stage into the 1 m cable.
* Ports: in (amp_out), out (cable), ib (10 uA sourced into this pin by master_bias), vdd, vss.
* A pfet_01v8_lvt follower with its n-well at its source (no body effect: gain near 0.95
* and a low V_SG), fed by a wide PMOS current source that keeps V_SD >= V_DSAT + 0.05 V at
* ss, 1.62 V, -40 C with out at 1.45 V (DC plan: stack 1.43 + 0.09 = 1.52 V).
* 1.0 mA: slew 1.0 mA / 115 pF = 8.7 V/us into the cable; gm about 20 mS, so the output
* resistance is near the line's 50 Ohm and back-terminates it.
.subckt source_follower in out ib vdd vss
XMb   ib  ib  vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
* 20 uA pulled from the PMOS diode
XMbm  pb  ib  vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* PMOS diode, 1/50 of the source: 1.0 mA
XMpd  pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
* current source: W/L = 1000/0.5 (the widest single device the models bin) puts it in moderate inversion, V_DSAT about 0.1 V
XMcs  out pb  vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
* follower: lvt, n-well tied to the source; W/L = 400/0.35
XMf   vss in  out out sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=58 pd=423 ps=423
Cw_out out vss 50f  $ wire-load estimate (output route to the pad)
.ends source_follower
