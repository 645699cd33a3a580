* master_bias -- regulated V-to-I reference, 5-bit trimmed current outputs, quiet vcm.
* alfchargepreamp, SKY130A. Ports:
*   vref   0.50 V reference input (bench drives it from 1 kOhm); only an OTA gate.
*   t0..t4 trim logic pins (0 / vdd), code = sum t_i 2^i; only nfet gates.
*   imon ib_csa ib_sf ib_hi ib_lo : each SOURCES I_ref*(16+code)/32 (10 uA at code 16)
*          out of the pin into the load's diode-connected nfet (pin 0.4-1.0 V).
*   vcm    0.28 V = vref*R_cm/R_ref from an untrimmed I_ref copy, RC filtered (tau >> ms).
* Structure: master_bias = master_bias_ota + master_bias_core. The split lets the
* stability bench (benches/include/bias_loop_check.sp) rebuild the exact V-to-I loop
* with an injection point between core pin fb and the OTA's fb input.

* ---------------------------------------------------------------------------
* OTA: two stages. First a 5-transistor stage, pfet_01v8_lvt pair (vref = 0.5 V is too low
* for a pfet_01v8 pair at ss/-40C/1.62V), nfet mirror load, output o1 falls when fb rises.
* Second an nfet common-source stage into a pfet diode at vg: vg is the diode node that the
* pass device mirrors, so vg sits where the pass device needs it at every corner (a
* pfet-pair output alone cannot reach vdd - 0.6 V at ff/1.98 V, since o1 <= vref + V_SG).
* Tail is a pfet_01v8 copy of vg: 4 units of I_ref/32 = 1.25 uA, so the OTA is dead until
* the start-up pulls vg down (see master_bias_core). Cc on o1 sets the dominant pole.
.subckt master_bias_ota vref fb vg vdd vss
XMt tail vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; tail 4 units = 1.25 uA: low gm1 keeps Cc small
XM1 d1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; pair, n-well at common source: no body effect,
XM2 o1 fb tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; W/L=4 near weak inversion, gm ~ 30 uS
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; mirror load, L=2 for gain and offset
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMcs vg o1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; 2nd stage, 5 uA: W/L = 8x M3 at 8x current, so o1 = d1 (no systematic offset)
XMdg vg vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; 2nd-stage load: 16-unit diode (5 uA), low-Z vg: its pole (all unit gates) sits above the crossover
XCc o1 vss sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 ; ~4 pF dominant-pole compensation
.ends master_bias_ota

* ---------------------------------------------------------------------------
* Core: pass device, R_ref, trim DAC, output mirror, vcm generator and filter,
* start-up and the vcm bypass timer.
* Unit current cell: pfet_01v8 W=1 L=2 at I_ref/32 = 0.31 uA (L=2 for matching and
* output resistance). Pass = 32 units. Trim: 16 fixed units + 1,2,4,8,16 switched units.
.subckt master_bias_core fb vg t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm vdd vss
XMpass fb vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 ; pass device, 32 units = 10 uA
* R_ref = 25 x 2 kOhm unit (res_high_po W=1.41), separate instances matched to R_cm
XRref0 fb rr1 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref1 rr1 rr2 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref2 rr2 rr3 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref3 rr3 rr4 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref4 rr4 rr5 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref5 rr5 rr6 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref6 rr6 rr7 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref7 rr7 rr8 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref8 rr8 rr9 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref9 rr9 rr10 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref10 rr10 rr11 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref11 rr11 rr12 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref12 rr12 rr13 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref13 rr13 rr14 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref14 rr14 rr15 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref15 rr15 rr16 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref16 rr16 rr17 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref17 rr17 rr18 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref18 rr18 rr19 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref19 rr19 rr20 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref20 rr20 rr21 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref21 rr21 rr22 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref22 rr22 rr23 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref23 rr23 rr24 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRref24 rr24 vss vss sky130_fd_pr__res_high_po W=1.41 L=7.6
* trim DAC: units into the summing node s through nfet switches (gates = logic pins)
XMu16f uf vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; 16 fixed units = I_ref/2
XMsf s vdd uf vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; always-on switch, matches the switched ones
XMu0 u0 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; bit 0: 1 unit(s)
XMs0 s t0 u0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; switch, on for t0=1
XMu1 u1 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; bit 1: 2 unit(s)
XMs1 s t1 u1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; switch, on for t1=1
XMu2 u2 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; bit 2: 4 unit(s)
XMs2 s t2 u2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; switch, on for t2=1
XMu3 u3 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; bit 3: 8 unit(s)
XMs3 s t3 u3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; switch, on for t3=1
XMu4 u4 vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; bit 4: 16 unit(s)
XMs4 s t4 u4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; switch, on for t4=1
XMsum s s vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; summing diode (L=4: low CLM error between diode and sink), 5-15 uA
XMsnk vpc s vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; 1:1 sink into the output diode (drain ~0.65 V, near the diode's V_GS)
* output mirror: pfet_01v8_lvt main (L=2) + cascode, self-biased high-swing cascode:
* R_cas sets V_SD of the mains to ~I*R_cas = 0.2 V at 10 uA, so a pin holds its ratio up to
* vdd - 0.2 - ~0.15 = 1.27 V at 1.62 V (needed: 1.0 V).
XMpd xd vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; output diode (main)
XMpdc vp vpc xd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; its cascode
XRcas vp vpc vss sky130_fd_pr__res_high_po W=0.69 L=42 ; ~20 kOhm
XMo_imon x_imon vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; imon main, 1:1
XMoc_imon imon vpc x_imon vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; cascode
XMo_ib_csa x_ib_csa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; ib_csa main, 1:1
XMoc_ib_csa ib_csa vpc x_ib_csa vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; cascode
XMo_ib_sf x_ib_sf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; ib_sf main, 1:1
XMoc_ib_sf ib_sf vpc x_ib_sf vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; cascode
XMo_ib_hi x_ib_hi vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; ib_hi main, 1:1
XMoc_ib_hi ib_hi vpc x_ib_hi vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; cascode
XMo_ib_lo x_ib_lo vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; ib_lo main, 1:1
XMoc_ib_lo ib_lo vpc x_ib_lo vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; cascode
* vcm: untrimmed I_ref copy into R_cm = 14 units (28 kOhm, matched to R_ref):
* vcm_raw = vref*14/25 = 0.28 V, independent of sheet resistance.
XMcm vcmr vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 ; untrimmed copy of the pass device
XRcm0 vcmr rc1 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm1 rc1 rc2 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm2 rc2 rc3 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm3 rc3 rc4 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm4 rc4 rc5 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm5 rc5 rc6 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm6 rc6 rc7 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm7 rc7 rc8 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm8 rc8 rc9 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm9 rc9 rc10 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm10 rc10 rc11 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm11 rc11 rc12 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm12 rc12 rc13 vss sky130_fd_pr__res_high_po W=1.41 L=7.6
XRcm13 rc13 vss vss sky130_fd_pr__res_high_po W=1.41 L=7.6
* filter: the resistor is a pfet_01v8 pseudo-resistor (gate and n-well at vcm_raw, V_GS=0:
* subthreshold, >1e11 Ohm) into C_f = 20 pF (noise of the filter resistor at 50 kHz
* ~ sqrt(4kT/R)/(2 pi f C) << 0.5 nV/rtHz). Every junction on vcm sits in a well at vcm_raw,
* so at rest it has no bias and leaks nothing into the huge resistor.
XMpr vcm vcmr vcmr vcmr sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; pseudo-resistor
XCf vcm vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 ; 20 pF filter cap, bottom plate on vss
XMbyp vcm byp vcmr vcmr sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; bypass, isolated p-well (deep n-well) at vcm_raw; min size for small charge injection
* start-up: while no current flows in the summing diode, a weak pull-up holds su high and
* Msu pulls vg down; once s carries current, Msen pulls su to ~0 and Msu is off.
XMpu1 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; weak pull-up, 3 x L=8 in series: < 1 uA at ff
XMpu2 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMpu3 su vss pu2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMsen su s vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; sense: sinks 5-15 uA when the bias runs
XMsu vg su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; start-up kick on vg
* bypass timer: a small copy of the output current (~60 nA) charges Ct (~5 us), cleared by su
* while start-up is active; three inverters make a clean edge: byp high (bypass closed)
* until tm crosses the inverter threshold.
XMtm tm vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; ~60 nA timer current
XCt tm vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 ; 0.45 pF
XMclr tm su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; clears Ct during start-up
XMin0 i1 tm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMip0 i1 tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMin1 i2 i1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMip1 i2 i1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMin2 byp i2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMip2 byp i2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends master_bias_core

* ---------------------------------------------------------------------------
.subckt master_bias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm vdd vss
Xota vref fb vg vdd vss master_bias_ota
Xcore fb vg t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm vdd vss master_bias_core
.ends master_bias
