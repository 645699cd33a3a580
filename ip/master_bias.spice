* master_bias -- regulated V-to-I reference, 5-bit trimmed current outputs, quiet vcm.
* alfchargepreamp, SKY130A. Ports:
*   vref   0.50 V reference input (bench drives it from 1 kOhm); gates only (OTA, the
*          two bias-valid comparators and the timer's comparator).
*   t0..t4 trim logic pins (0 / vdd), code = sum t_i 2^i; gates, and each a 0.4 pF delay
*          capacitor through 560 kOhm (trim-write detector); no DC load.
*   imon ib_csa ib_sf ib_hi ib_lo : each SOURCES I_ref*(16+code)/32 out of the pin
*          (I_ref = vref/R_ref = 10 uA nominal) into the load's nfet diode (0.4-0.8 V),
*          imon into 0.9 V.
*   byp    high while the bias is not yet valid (supply under 3.15*vref, fb more than
*          ~5 % under vref, or a trim write) and ~4.7 us after (Ct*vref/I_trim, which
*          neither R_ref nor the MIM corner moves): closes the vcm bypass
*          here and the tail and follower filter bypasses (csa_core, source_follower),
*          and, through a kit buffer to the top's pin bias_invalid, holds the reset
*          controller (switch closed while high and one pulse after it falls).
*   vcm    0.28 V = vref*14/25, a tap on R_ref, RC filtered (R_f 5-15 GOhm, C_f 20 pF:
*          corner 0.5-1.8 Hz), bypassed at power-up until a few us after the bias settles.
* Structure: master_bias = master_bias_ota + master_bias_core_it + master_bias_valid; the
* split lets the stability bench (benches/stability_bias.sp) rebuild the exact V-to-I loop
* with an injection point between core pin fb and the OTA's fb input (master_bias_core_it:
* master_bias_core_it with the timer's current kept inside). master_bias_valid (bias-valid
* condition and the one bypass timer) loads that loop with gates only.
* Mismatch: every group of unit copies carries mult = m, so its Vth draw is that of
* its whole area; devices that must match one another are separate instances.

* ---------------------------------------------------------------------------
* OTA: two stages. First a 5-transistor stage, pfet_01v8_lvt pair (vref = 0.5 V is too low
* for a pfet_01v8 pair at ss/-40C/1.62V), nfet mirror load; o1 falls when fb rises.
* Second an nfet common-source stage into a pfet diode at vg: vg is the diode node that the
* pass device mirrors, so vg sits where the pass device needs it at every corner.
* Tail is a pfet_01v8 copy of vg (4 units = 1.25 uA), so the OTA is dead until the
* start-up acts: while kick is high (see master_bias_core_it), Msu there pulls vg down and
* Mpre here lifts o1, so Mcs already holds the current on when kick falls; otherwise the
* tail, still starved, would slew Cc up to o1's ~0.65 V at tens of mV/us.
* Cc on o1 (to vss, not vdd: a Cc to vdd drags o1 with the supply and made the output
* current move 90 uA/V at 1 MHz) sets the dominant pole. The pair is long (W=2 L=8,
* moderate inversion) so that its low gm/I lets Cc be 5 pF for a ~1 MHz crossover while
* the tail slews it at 0.25 V/us.
.subckt master_bias_ota vref fb vg kick vdd vss
XMt tail vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; tail: 4 units = 1.25 uA; V_SD 0.159 V at ss, -40 C, 1.62 V, passives low (design review, third landing, R13), its least
XM1 d1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; pair, n-well at the common source; W*L = 16 um2: sigma(Vth) 2.7 mV
XM2 o1 fb tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; (offset moves vcm by 0.56x and I_ref, which trim removes)
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; mirror load, 0.63 uA, L=4 for gain and offset
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMcs vg o1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 ; 2nd stage, 5 uA: 8x M3 at 8x current, so o1 = d1 (no systematic offset)
XMdg vg vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 ; 2nd-stage load: 16-unit diode (5 uA); pass = 32 units -> 10 uA
XCc o1 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 ; 5 pF dominant pole: crossover 0.8-1.0 MHz, PM 68-73 deg
XMpre vdd kick o1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; start-up: lifts o1 (and Cc) toward vdd - V_T while kick is high
.ends master_bias_ota

* ---------------------------------------------------------------------------
* Core: pass device, R_ref (with the vcm tap), trim DAC, output mirror, vcm filter and
* its bypass (gate byp, from master_bias_valid), start-up. Supply current 87 uA at tt, code 16 (50 of it into
* the five outputs).
* Unit current cell: pfet_01v8 W=1 L=4 at I_ref/32 = 0.31 uA (gm/I ~ 10/V; sigma(Vth)
* 2.9 mV: DNL under 0.3 LSB in 30 mismatch samples). Pass = 32 units. Trim: 16 fixed units
* + 1,2,4,8,16 switched units. DAC and pass mismatch are common to every output: the
* trim takes them out; only the output mirror's matching is left after trim.
.subckt master_bias_core_it fb vg kick t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp itm vdd vss
XMpass fb vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 ; pass device, 32 units = 10 uA
* R_ref = 25 x 2.0 kOhm units (res_high_po W=1.41 L=7.48: 50.0 kOhm at tt). The node with
* 14 units below it is vcmr = vfb*14/25 = 0.28 V: vcm depends only on vref, the OTA offset
* and resistor ratio, not on sheet resistance or any mirror.
XRref0 fb rr1 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref1 rr1 rr2 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref2 rr2 rr3 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref3 rr3 rr4 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref4 rr4 rr5 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref5 rr5 rr6 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref6 rr6 rr7 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref7 rr7 rr8 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref8 rr8 rr9 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref9 rr9 rr10 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref10 rr10 vcmr vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref11 vcmr rr12 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref12 rr12 rr13 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref13 rr13 rr14 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref14 rr14 rr15 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref15 rr15 rr16 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref16 rr16 rr17 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref17 rr17 rr18 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref18 rr18 rr19 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref19 rr19 rr20 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref20 rr20 rr21 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref21 rr21 rr22 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref22 rr22 rr23 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref23 rr23 rr24 vss sky130_fd_pr__res_high_po W=1.41 L=7.48
XRref24 rr24 vss vss sky130_fd_pr__res_high_po W=1.41 L=7.48
* trim DAC: units into the summing node s through nfet switches (gates = logic pins).
* Headroom: a switch conducts its unit current only with V_GS = vdd - s well above its
* body-effected threshold. With nfet_01v8 summing devices (s = 0.76 V at ss/-40C) the units
* left saturation below vdd = 1.6 V (imon 5.7 uA at 1.5 V): a supply still rising past
* 1.5 V moved every output. With nfet_01v8_lvt summing devices s = 0.65 V and imon is
* within 1 % of its final value from 1.5 V (ss/-40C, .op sweep of master_bias alone).
XMu16f uf vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 ; 16 fixed units = I_ref/2
XMsf s vdd uf vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 ; always-on switch, matches the switched ones
XMu0 u0 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 ; bit 0: 1 unit(s)
XMs0 s t0 u0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 ; switch, on for t0=1
XMu1 u1 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 ; bit 1: 2 unit(s)
XMs1 s t1 u1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 ; switch, on for t1=1
XMu2 u2 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; bit 2: 4 unit(s)
XMs2 s t2 u2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; switch, on for t2=1
XMu3 u3 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 ; bit 3: 8 unit(s)
XMs3 s t3 u3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 ; switch, on for t3=1
XMu4 u4 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 ; bit 4: 16 unit(s)
XMs4 s t4 u4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 ; switch, on for t4=1
XMsum s s vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 ; summing diode, 5-15 uA (L=4: low CLM error between diode and sink); lvt: s at 0.65 V, not 0.76 V, at ss/-40C
XMsnk vpc s vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 ; 1:1 sink into the output diode; its error is common to all outputs (trimmed)
* output mirror: pfet_01v8_lvt mains W=40 L=8 (W*L = 320 um2: sigma(Vth) 0.6 mV, gm/I ~ 6/V,
* so two outputs match to ~0.5% sigma) with lvt cascodes W=20 L=1 (weak inversion, low V_SG).
* (A first cut had W=10 L=2 lvt mains: 2-4% between outputs.) Self-biased high-swing
* cascode: R_cas (24 kOhm) between the gates puts V_SD of the mains at I*R_cas +
* V_SG,main - V_SG,cas = 0.31 V (ss, V_DSAT 0.18) to 0.39 V (ff); each branch holds its
* ratio to imon within 0.1% for pins from 0.1 to 1.2 V, imon holds to 1.1 V at 1.62 V.
* Msnk's drain (vpc) sits at 0.47 V at ss/-40C. Each output is its own instance pair
* (separate mismatch draws).
XMpd xd vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1 ; output diode (main)
XMpdc vp vpc xd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 ; its cascode
XRcas vp vpc vss sky130_fd_pr__res_high_po W=0.69 L=50 ; 24 kOhm: 0.24 V at 10 uA
XMo_imon x_imon vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1 ; imon main, 1:1
XMoc_imon imon vpc x_imon vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 ; cascode
XMo_ib_csa x_ib_csa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1 ; ib_csa main, 1:1
XMoc_ib_csa ib_csa vpc x_ib_csa vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 ; cascode
XMo_ib_sf x_ib_sf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1 ; ib_sf main, 1:1
XMoc_ib_sf ib_sf vpc x_ib_sf vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 ; cascode
XMo_ib_hi x_ib_hi vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1 ; ib_hi main, 1:1
XMoc_ib_hi ib_hi vpc x_ib_hi vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 ; cascode
XMo_ib_lo x_ib_lo vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1 ; ib_lo main, 1:1
XMoc_ib_lo ib_lo vpc x_ib_lo vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 ; cascode
* the bypass timer's current (master_bias_valid): a 1/32 copy of one output, I_trim/32 =
* 0.31 uA, trimmed with the rest, so R_ref's spread does not reach the timer's length.
XMo_itm x_itm vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.25 L=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 mult=1 m=1 ; W 40/32 at the mains' L: same density
XMoc_itm itm vpc x_itm vdd sky130_fd_pr__pfet_01v8_lvt W=0.63 L=1 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=1 m=1 ; cascode, W 20/32: holds the ratio while the timer node climbs from 0 to vref
* vcm filter: R_f into C_f = 20 pF. The noise rule (vcm below a third of the pair's
* ~1.2 nV/rtHz from 50 kHz) asks sqrt(4kT/R_f)/(2 pi 50 kHz C_f) < 0.4 nV/rtHz, so
* R_f > 2.5 GOhm (corner < 3 Hz): a replica-biased MOS pseudo-resistor. Twelve nfet_01v8
* in series (W=0.42 L=8, isolated p-well at vcmr) are held in weak inversion at the V_GS
* of a replica (W=42 L=8, 100x one of them) that carries I_b ~1.3 nA into vcmr; in weak
* inversion each conducts (I_b/100)/V_T at V_DS = 0, so R_f = 12*100*V_T/I_b = 5-15 GOhm
* over the corners (corner 0.5-1.8 Hz, noise at 50 kHz 0.13-0.36 nV/rtHz), where a V_GS = 0
* device spans 1e13-1e20 Ohm: this bounds the shift that a leakage current on vcm can
* cause (1 pA -> 5-15 mV). I_b: ~100 nA from vp (1/95 of an output), cut 1:76 in an nfet
* mirror and turned round in a pfet mirror. Every junction on vcm sits in the p-well at
* vcmr (zero bias). gpr charges in ~1 ms after power-up; until then R_f is higher.
XMib nb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; ~100 nA
XMnd nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 ; W/L = 4
XMns pp nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; W/L = 0.0525: 1/76 -> I_b ~1.3 nA
XMpp pp pp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpq gpr pp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; I_b into the replica
XMrep gpr gpr vcmr vcmr sky130_fd_pr__nfet_01v8 W=42 L=8 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 mult=1 m=1 ; replica: V_GS for I_b/100 in one R_f device
XMr1 vcmr gpr rf1 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; R_f, 12 in series
XMr2 rf1 gpr rf2 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr3 rf2 gpr rf3 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr4 rf3 gpr rf4 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr5 rf4 gpr rf5 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr6 rf5 gpr rf6 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr7 rf6 gpr rf7 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr8 rf7 gpr rf8 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr9 rf8 gpr rf9 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr10 rf9 gpr rf10 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr11 rf10 gpr rf11 vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMr12 rf11 gpr vcm vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XCf vcm vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 ; 20 pF filter cap, bottom plate on vss
XMbyp vcm byp vcmr vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; bypass, isolated p-well (deep n-well) at vcmr; min size for small charge injection
* start-up: while less than ~2 uA flows in the summing diode, a weak pull-up (< 1 uA)
* holds su high; two inverters make it the full-swing kick, which pulls vg down (Msu)
* and lifts o1 in the OTA (Mpre). Once s carries current, Msen
* pulls su to ~0 (0.02-0.08 V at code 0..16, every corner) and kick is low.
XMpu1 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; weak pull-up, 3 x L=8 in series: < 1 uA at ff
XMpu2 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpu3 su vss pu2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMsen su s vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; sense: 1/5 of the summing diode's W/L, same type
XMk0 skb su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; two inverters square su up: kick is a full-swing
XMk1 skb su vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; logic level, high while the bias is off
XMk2 kick skb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMk3 kick skb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMsu vg kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; start-up kick on vg
* wire-load estimates (schematic only; dropped once drawn)
Cw_fb   fb   vss 10f  $ wire-load estimate (R_ref string)
Cw_vg   vg   vss 20f  $ wire-load estimate (gate line of the unit array)
Cw_vcm  vcm  vss 30f  $ wire-load estimate (route to csa_core)
Cw_ibc  ib_csa vss 20f  $ wire-load estimate (route to csa_core)
Cw_ibs  ib_sf  vss 20f  $ wire-load estimate (route to the follower)
Cw_ibh  ib_hi  vss 10f  $ wire-load estimate
Cw_ibl  ib_lo  vss 10f  $ wire-load estimate
Cw_imon imon   vss 50f  $ wire-load estimate (route to the pad)
.ends master_bias_core_it

* ---------------------------------------------------------------------------
* Bias-valid condition and the one bypass timer (drives byp for the whole IP).
* valid = supply in range AND master current regulated AND no trim write; while it is
* false the timer capacitor Ct is held at 0 and byp is high (every filter bypass closed);
* once it is true, Ct charges from the core's trimmed timer current (tm) and byp falls when
* tm crosses vref in the timer's comparator, ~4.7 us later. Each condition clears Ct through
* its own nfet, so any one of them closes the bypasses again and restarts the timer.
* - supply: vdd/3.15 (res_high_po divider) against vref; true above vdd = 3.15*vref =
*   1.575 V, as near the lowest supply of the range (1.62 V) as the comparator's spread
*   allows: 30 mismatch samples (`signoff sim crossings/crossings.toml supply_trip
*   --samples 30`) trip at 1.565-1.594 V, sigma 7.9 mV, mean + 4 sigma 1.610 V. csa_amp's
*   tail-bias generator is not final under about 1.58 V at ss_cold (doc/failures.md F23):
*   the higher trip keeps the bypasses closed while it moves.
* - regulation: fb (= I_ref*R_ref) against vref with a built-in offset (the vref side of
*   the pair is twice as wide): true while fb > vref - offset. n*V_T*ln2 alone would give
*   18-28 mV (3.6-5.5 %); the trip measured 43-52 mV under vref in four mismatch samples
*   at ss_cold (design review, third landing, R13), about 10 % of the master current: the
*   pair's own offset (sigma 3.8 mV) and its load add to the 2:1 offset.
* - trim write: each pin t_i against a copy delayed by R_d*C_d (~0.2 us); while they
*   differ, a series nfet pair pulls tw_b low (pseudo-nmos wired NOR): any change of the
*   code closes the bypasses and restarts the timer, so the filters follow the new current.
* Each comparator is a 5-transistor stage (pfet_01v8_lvt pair with its n-well at the common
* source, as the OTA: vref = 0.5 V) with a tail copied from vg (one unit, I_ref/32), into an
* nfet common-source stage whose load is a weak pull-up (three L=8 pfets in series, < 1 uA):
* with no master current (vg at vdd) every tail is off, the first stages sit low and the
* pull-ups hold both x nodes high, so the condition reads false until the bias runs.
* The timer's current is a copy of an output (zero with no bias) and its comparator is built
* the same way, its x node high (timer running) by default, so the timer too runs only with
* the bias.
* Loads the reference loop with gate capacitance only: one W=2 L=8 lvt gate on fb (tens of
* fF, next to R_ref's 50 kOhm: a pole above 30 MHz against the loop's 1 MHz crossover), one
* unit gate per tail on vg (next to 112 unit gates), three gates on vref.
.subckt master_bias_valid vref fb vg t0 t1 t2 t3 t4 tm byp vdd vss
* supply divider: 2 x 231.1 um over 215 um of res_high_po W=0.35 (about 630 kOhm), 2.9 uA at
* 1.8 V; vdv = vdd * 215/677.2 = vdd/3.15
XRdv0 vdd dv1 vss sky130_fd_pr__res_high_po W=0.35 L=231.1
XRdv1 dv1 vdv vss sky130_fd_pr__res_high_po W=0.35 L=231.1
XRdv2 vdv vss vss sky130_fd_pr__res_high_po W=0.35 L=215
* supply comparator: os high when vdv > vref; xs low (valid) then
XMst st vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 ; tail: one unit, 0.31 uA
XMsa sd vdv st st sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 ; pair 4x the OTA's area: its offset and the mirror's halved
XMsb os vref st st sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMsm sd sd vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 ; mirror load, 4x area as the pair
XMso os sd vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMsx xs os vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; gain stage: > 1 uA once os is up, so it beats the pull-up
XMsu1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; weak pull-up: xs high (not valid) by default
XMsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMsu3 xs vss su2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* regulation comparator: orr high when fb > vref - n*V_T*ln2; xr low (valid) then
XMrt rt vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 ; tail: one unit, 0.31 uA (pair in weak inversion)
XMra rd fb rt rt sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; fb side, one device
XMrb1 orr vref rt rt sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; vref side, two devices: the 2:1 offset
XMrb2 orr vref rt rt sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMrm rd rd vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; mirror load
XMro orr rd vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMrx xr orr vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; gain stage
XMru1 ru1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; weak pull-up: xr high by default
XMru2 ru2 vss ru1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMru3 xr vss ru2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* trim-write detector: per bit, R_d (res_high_po W=0.35 L=600, 560 kOhm) into C_d (MIM
* 14 x 14 um, 0.4 pF): td_i follows t_i with tau ~0.2 us, so a write pulls tw_b low for
* 0.15-0.3 us, far longer than the clear needs to empty Ct; tdb_i = not td_i, tb_i = not t_i.
* Rising edge: t_i and tdb_i both high; falling edge: tb_i and td_i both high.
XRd0 t0 td0 vss sky130_fd_pr__res_high_po W=0.35 L=600
XCd0 td0 vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XMnd0 tdb0 td0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpd0 tdb0 td0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMnb0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpb0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMwr0 tw_b t0 wr0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwr0b wr0 tdb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf0 tw_b tb0 wf0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf0b wf0 td0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XRd1 t1 td1 vss sky130_fd_pr__res_high_po W=0.35 L=600
XCd1 td1 vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XMnd1 tdb1 td1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpd1 tdb1 td1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMnb1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpb1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMwr1 tw_b t1 wr1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwr1b wr1 tdb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf1 tw_b tb1 wf1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf1b wf1 td1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XRd2 t2 td2 vss sky130_fd_pr__res_high_po W=0.35 L=600
XCd2 td2 vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XMnd2 tdb2 td2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpd2 tdb2 td2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMnb2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpb2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMwr2 tw_b t2 wr2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwr2b wr2 tdb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf2 tw_b tb2 wf2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf2b wf2 td2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XRd3 t3 td3 vss sky130_fd_pr__res_high_po W=0.35 L=600
XCd3 td3 vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XMnd3 tdb3 td3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpd3 tdb3 td3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMnb3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpb3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMwr3 tw_b t3 wr3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwr3b wr3 tdb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf3 tw_b tb3 wf3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf3b wf3 td3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XRd4 t4 td4 vss sky130_fd_pr__res_high_po W=0.35 L=600
XCd4 td4 vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XMnd4 tdb4 td4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpd4 tdb4 td4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMnb4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMpb4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMwr4 tw_b t4 wr4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwr4b wr4 tdb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf4 tw_b tb4 wf4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwf4b wf4 td4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMwu tw_b vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; pseudo-nmos pull-up, ~2 uA: the series pairs (~100 uA) win
XMntw tw tw_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; tw high during a trim write
XMptw tw tw_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* timer: Ct charges from the core's trimmed 1/32 copy of an output (port tm, 0.31 uA) until
* tm crosses vref in a comparator; three clears, one per condition, hold tm at 0. Its length
* is Ct*vref/I_trim + the comparator's delay: the trim removes R_ref's spread from I_trim, Ct
* is pfet gate oxide (inverted: V_SG >= vdd - vref = 1.12 V over the whole charge), not MIM,
* and the threshold is vref, not an inverter's vdd/2. (Before: a unit copy of vg, I_ref/32,
* into a 2.62 pF MIM up to an inverter's threshold: the length followed R_ref and the MIM
* corner, 3.9 us at ss/-40C/passives low to 7.2 us at ss/85C/passives high, and at the
* latter byp fell after a reset released 10 us after the supply: doc/failures.md F35.)
* Its length was set between two bounds of the function bench's power-up (5 us ramp, reset
* then released 10 us after the supply is up), measured on the old timer at tt, ss_cold,
* ff_hot and ss/-40C/passives low, ss/85C/passives high, ff/85C/1.62V/passives low: byp
* must fall at least 0.5 us after imon is within 0.1 % and csa_amp's vbt within 0.2 mV of
* their final values (2.4-3.5 us after the timer starts) and at least 1 us before the
* release (5.5-8.6 us after it starts): 4.0-5.5 us at every one of them, so ~4.7 us. The
* second bound is gone: the reset controller now holds the switch closed until one pulse
* after byp falls, whenever the host releases rst_n (the bench releases it as the supply
* is up); the first still sets the length.
XMct vdd tm vdd vdd sky130_fd_pr__pfet_01v8 W=22 L=20 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 mult=1 m=1 ; Ct: 440 um2 of gate; W=18 gave 3.65-3.96 us at those six corners, so ~4.5-4.85 us
XMcs tm xs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; clear: supply out of range
XMcr tm xr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; clear: master current not regulated
XMcw tm tw vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; clear: trim write (empties Ct in ~20 ns of the 0.15-0.3 us pulse)
* timer comparator, as the supply comparator with tm on the mirror's diode side: ko high
* once tm > vref, so xt falls (timer done); with no bias (tail off) or tm under vref, ko
* is low and the pull-up holds xt high: byp high.
XMkt kt vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 ; tail: one unit, 0.31 uA
XMka kd tm kt kt sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; tm side: sigma 3.8 mV of offset, 0.8 % of vref
XMkb ko vref kt kt sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMkm kd kd vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; mirror load
XMko ko kd vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMkx xt ko vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; gain stage: beats the pull-up once ko is up
XMku1 ku1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; weak pull-up: xt high (timer running) by default
XMku2 ku2 vss ku1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMku3 xt vss ku2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* two inverters square xt up into byp (high while the timer runs)
XMin0 i1 xt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMip0 i1 xt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMn2 byp i1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMp2 byp i1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
Cw_tm tm vss 5f  $ wire-load estimate (from the core's timer output)
Cw_byp byp vss 50f  $ wire-load estimate (route to csa_core, the follower and the top's buffer to the controller)
.ends master_bias_valid

* ---------------------------------------------------------------------------
.subckt master_bias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd vss
Xota vref fb vg kick vdd vss master_bias_ota
Xcore fb vg kick t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp tm vdd vss master_bias_core_it
Xvalid vref fb vg t0 t1 t2 t3 t4 tm byp vdd vss master_bias_valid
.ends master_bias
