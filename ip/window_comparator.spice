* window_comparator -- continuous-time comparator with hysteresis, CMOS output.
* alfchargepreamp, SKY130A.  Ports: inp inn out ib vdd vss.
* out = vdd when inp > inn, 0 when inp < inn, with a few mV of hysteresis.
* ib: 10 uA sourced INTO the pin by master_bias, received in an nfet diode.
*
* Used at both ends of the window (DR5): `above` near 0.78 V, `below` near 0.22 V, so the
* input common mode must span 0.20-0.80 V at every corner.
* - Ceiling: pfet_01v8_lvt pair (n-well at its common source), V_SG about 0.6 V at ss,
*   -40 C: a tail V_SD of 1.62 - 0.80 - 0.60 = 0.22 V is left at 0.8 V in.
* - Floor: the pair's drains are FOLDED into nfet sinks held at V_DS about 0.17 V by their
*   cascodes, so the pair stays saturated at 0.20 V in even at ff, 85 C, where its V_SG is
*   only 0.2 V.  (Drains into nfet diodes, V_GS 0.55-0.7 V, put the pair in triode at
*   0.22 V in at tt and ff: no gain and no hysteresis there.)
* - Hysteresis: a diode + cross-coupled pfet_01v8 load on the folded branches, cross
*   devices beta = 1.05 times the diodes.  The latched state holds while the losing
*   branch's current is under beta times the winning one's (the off diode stays off only
*   while the on side's V_ov is well under |V_th|: pfet_01v8, |V_th| about 1 V, V_ov about
*   0.15 V; pfet_01v8_lvt loads, |V_th| 0.22 V at ff, 85 C, latched softly and gave
*   3.5-9 mV over the corners).  The trips sit where the branch currents (sum
*   S = 2 I_s - I_t) reach the ratio beta' (about 1.035 with channel-length modulation):
*   dV_trip = +-(I/g_m)_pair (beta' - 1)/(beta' + 1) S/I_t, about +-3 mV.  Sinks of
*   1.5 I_t make S/I_t about 2, so an error between the nfet and pfet mirrors moves the
*   hysteresis little.  Headroom at ss, -40 C, 1.62 V: the on-side load V_SG of 1.22 V
*   leaves the cascode V_DS = 0.40 - 0.19 = 0.21 V.
* - Second stage: copies of the two diode currents, differential to single-ended, and an
*   inverter to CMOS levels.
* Mirrors are built from unit devices (nfet W/L = 4/2 at 2 uA; pfet W/L = 4/1 at 2 uA) so
* that narrow-width effects cancel; each group of copies carries mult = m, so that its
* mismatch draw is that of its whole area (m alone draws one unit's for the group).
* Mismatch (R4): the project's rows on the trip points and hysteresis miss with this cell
* (hysteresis down to 0.3 mV, `below` releasing up to 17 mV over vth_lo, 10 samples at
* tt); a mended cell (doc/failures.md F24) meets them, but was taken out while the
* stability bench had no operating point at ss_cold (F25), and is not landed yet.
* Supply current about 30 uA: ib 10 + tail bias 2 + cascode bias 2 + sinks 2 x 6 +
* second stage about 4.
.subckt window_comparator inp inn out ib vdd vss
* ---- biases from the one input current ----
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 ; receives ib: 5 units, 10 uA, pin about 0.6-0.75 V
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; 1 unit, 2 uA into the pfet diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; pfet diode, 2 uA
* cascode gate: replica of a cascode at its current density over 85 kOhm: vcn = V_GS + 0.17 V
XMcb vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; 2 uA into the replica
XMcr vcn vcn rcb vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; replica: half a cascode at half its balance current
XRcb rcb vss vss sky130_fd_pr__res_high_po W=0.35 L=84 ; 85 kOhm: 0.17 V at 2 uA, the sinks' V_DS
* ---- input stage ----
XMtl tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; tail I_t = 4 uA, V_DSAT about 0.1 V
XM1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=1 ; input pair, separate instances, weak inversion:
XM2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=1 ; V_SG 0.6 V at ss, -40 C, 0.2 V at ff, 85 C
XMs1 f1 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 ; folding sinks I_s = 6 uA = 1.5 I_t:
XMs2 f2 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 ; a branch carries 2-6 uA, never reverses
XMc1 a vcn f1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; cascodes, 4 uA at balance
XMc2 b vcn f2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* ---- hysteresis load: diodes and cross-coupled devices, beta = 8.4/8 ----
XMda a a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; diode loads, 4 uA each at balance
XMdb b b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMxa a b vdd vdd sky130_fd_pr__pfet_01v8 W=8.4 L=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 m=1 ; cross-coupled, beta x the diode
XMxb b a vdd vdd sky130_fd_pr__pfet_01v8 W=8.4 L=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 m=1
* ---- second stage: copies of the diode currents, differential to single-ended ----
XM7 n7 a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; copy of the a-side diode current
XM8 o1 b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; copy of the b-side diode current
XM9 n7 n7 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; nfet mirror: o1 falls when the a side wins
XM10 o1 n7 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* ---- output inverter: o1 is low when inp > inn ----
XMon out o1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMop out o1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* wire-load estimates (schematic only; dropped once drawn)
Cw_inp  inp  vss 5f  $ wire-load estimate (threshold or amp_out route)
Cw_inn  inn  vss 5f  $ wire-load estimate
Cw_tail tail vss 2f  $ wire-load estimate
Cw_out  out  vss 3f  $ wire-load estimate
.ends window_comparator
