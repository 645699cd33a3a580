* window_comparator -- continuous-time comparator with hysteresis, CMOS output.
* alfchargepreamp, SKY130A.  Ports: inp inn out ib vdd vss.
* out = vdd when inp > inn, 0 when inp < inn, with a few mV of hysteresis.
* ib: 10 uA sourced INTO the pin by master_bias, received in an nfet diode; every current
* of the cell is a ratio of it (unit nfet W/L = 4/2 at 2 uA).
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
*   devices beta = 1.04 times the diodes.  The latched state holds while the losing
*   branch's current is under beta times the winning one's (the off diode stays off only
*   while the on side's V_ov is well under |V_th|: pfet_01v8, |V_th| about 1 V; pfet_01v8_lvt
*   loads, |V_th| 0.22 V at ff, 85 C, latched softly and gave 3.5-9 mV over the corners).
*   The trips sit where the branch currents (sum S = 2 I_s - I_t) reach the ratio beta'
*   (a little under beta with channel-length modulation):
*   dV_trip = +-(I/g_m)_pair (beta' - 1)/(beta' + 1) S/I_t, a few mV.  Sinks of 1.5 I_t
*   make S/I_t about 2, so an error between the nfet and pfet mirrors moves the
*   hysteresis little.
* - Second stage: copies of the two diode currents, differential to single-ended, and an
*   inverter to CMOS levels.
* Mismatch (R4: at least 1 mV of hysteresis, `below` releasing at most 10 mV over vth_lo;
* doc/failures.md F24).  The latch's 4 % margin must stand over the loads' current error
* and the pair's offset:
* - loads (diodes, cross devices, their copies) at L = 2 um: W/L = 16/2 at 8 uA, 4 times
*   the first cut's area (sigma(Vth) 1.05 mV) at twice its current per W/L (g_m/I about
*   10/V), so sigma(I)/I about 1 %, against the first cut's 3 %.  In the decided state at ss, -40 C the 12 uA side's load needs
*   V_SG = 1.33 V, which leaves its cascode V_DS = 0.10 V (triode); the trips, near
*   balance, are not affected.  Loads 32/2 give that headroom back but widen the
*   hysteresis, and `below` then releases up to 9.8 mV over vth_lo (bound 10 mV;
*   doc/failures.md F24);
* - pair W/L = 80/2 (160 um2: sigma(Vth) 0.9 mV a device, against 3.4 mV at 20/0.5);
* - every current twice the first cut's, every width with it (the same current per um of
*   width in every device), so the pair's and the mirrors' operating points hold;
* - each group of copies carries mult = m, so its mismatch draw is that of its whole area
*   (m alone draws one unit's for the group); devices that must match one another are
*   separate instances.
* Supply current about 50 uA: ib 10 + tail bias 4 + cascode bias 4 + sinks 2 x 12 +
* second stage about 8 (first cut: 30 uA; master_bias unchanged, ib stays 10 uA).
.subckt window_comparator inp inn out ib vdd vss
* ---- biases from the one input current ----
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 ; receives ib: 5 units, 10 uA, pin about 0.6-0.75 V
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; 2 units, 4 uA into the pfet diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; pfet diode, 2 units at 2 uA each
* cascode gate: replica of a cascode at its current density over 42.5 kOhm: vcn = V_GS + 0.17 V
XMcb vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; 4 uA into the replica
XMcr vcn vcn rcb vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; replica: half a cascode at half its balance current
XRcb1 rcb vss vss sky130_fd_pr__res_high_po W=0.35 L=84 ; 85 kOhm, two in parallel: 0.17 V at 4 uA, the sinks' V_DS
XRcb2 rcb vss vss sky130_fd_pr__res_high_po W=0.35 L=84
* ---- input stage ----
XMtl tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 ; tail I_t = 8 uA, V_DSAT about 0.1 V
XM1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 m=1 ; input pair, separate instances, weak inversion; 160 um2 for offset
XM2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 m=1 ; V_SG 0.6 V at ss, -40 C, 0.2 V at ff, 85 C
XMs1 f1 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6 ; folding sinks I_s = 12 uA = 1.5 I_t:
XMs2 f2 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6 ; a branch carries 4-12 uA, never reverses
XMc1 a vcn f1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; cascodes, 8 uA at balance
XMc2 b vcn f2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* ---- hysteresis load: diodes and cross-coupled devices, beta = 16.64/16 = 1.04 ----
XMda a a vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 ; diode loads, 8 uA each at balance; L=2 for matching
XMdb b b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XMxa a b vdd vdd sky130_fd_pr__pfet_01v8 W=16.64 L=2 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86 m=1 ; cross-coupled, beta x the diode
XMxb b a vdd vdd sky130_fd_pr__pfet_01v8 W=16.64 L=2 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86 m=1
* ---- second stage: copies of the diode currents, differential to single-ended ----
XM7 n7 a vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 ; copy of the a-side diode current (same size as the diode)
XM8 o1 b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 ; copy of the b-side diode current
XM9 n7 n7 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; nfet mirror at 8 uA: o1 falls when the a side wins
XM10 o1 n7 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* ---- output inverter: o1 is low when inp > inn ----
XMon out o1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; minimum inverter: drives one buf_1
XMop out o1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* wire-load estimates (schematic only; dropped once drawn)
Cw_inp  inp  vss 5f  $ wire-load estimate (threshold or amp_out route)
Cw_inn  inn  vss 5f  $ wire-load estimate
Cw_tail tail vss 2f  $ wire-load estimate
Cw_out  out  vss 3f  $ wire-load estimate
.ends window_comparator
