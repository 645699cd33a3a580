* window_comparator -- continuous-time comparator with hysteresis, CMOS output.
* alfchargepreamp, SKY130A. out = vdd when inp > inn, 0 when inp < inn; hysteresis of a few mV
* from a ratioed cross-coupled nfet load (ratio beta = 1.15).
* ib: 10 uA sourced INTO the pin by master_bias, received in an nfet diode.
* Input common mode 0.20-0.80 V at ss, 1.62 V, -40 C: pfet_01v8_lvt pair, n-well at its
* common source, and a wide lvt tail (V_SD >= 0.15 V at 0.8 V in).
* Supply current ~25 uA: ib 10 + tail mirror 5 + tail 5 + second stage 5.
.subckt window_comparator inp inn out ib vdd vss
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; receives ib (10 uA)
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; 5 uA into the pfet diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 ; pfet diode, 5 uA
XMtl tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 ; tail 5 uA, wide: low V_DSAT for 0.8 V input at ss_cold
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 ; input pair, separate instances
XM2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; diode load
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; diode load
XM5 d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=1 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=1 ; cross-coupled, W = beta*W3: positive feedback gives the hysteresis
XM6 d1 d2 vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=1 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=1
XM7 o2a d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; second stage: differential to single-ended
XM8 o1 d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XM9 o2a o2a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; pfet mirror load
XM10 o1 o2a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMon out o1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; output inverter: o1 is low when inp > inn
XMop out o1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends window_comparator
