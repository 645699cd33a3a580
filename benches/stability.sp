stability: loop gain of each feedback loop, and the closed-loop step of the real core
* Loops:
*   csa_pm_deg        charge loop, reset open, 1 pF detector (DC held by a 1 MH inductor)
*   csa_reset_pm_deg  charge loop, reset closed: feedback through R_s (DR1)
*   bias_pm_deg       V-to-I loop of master_bias: OTA, pass device, R_ref, back to the OTA
* Each charge-loop copy is the top of ip/alfchargepreamp.spice with the wire amp_out cut
* between the amplifier's output (side a: it keeps the follower, the comparators and
* csa_core's output wire load) and the feedback network (side x: csa_feedback, that is Cf,
* Ccal and the reset switch), built from the block files themselves (csa_amp,
* csa_feedback, source_follower, window_comparator, master_bias), as schematics: csa_core
* is drawn and has no wire-load estimates, so its wiring is not in the copies; the
* closed-loop check below runs on the harness's csa_core, the extracted layout, and must
* agree with the cut loop (row csa_closed_loop_agrees).  Tian's double injection: Vi with + on the network side, Ii into the network
* side; T = -1/(1 - 1/(2(ip1 vx2 - vx1 ip2) + vx1 + ip2)).
* The bias loop is master_bias_ota and master_bias_core from ip/master_bias.spice, wired
* as master_bias wires them, cut between the core's fb (R_ref, driven by the pass device)
* and the OTA's fb input; at its operating point the start-up kick is low and the vcm
* bypass is open, as in use.
* The probe and its orientation are checked on a loop with a known answer by
* tests/cases/tian_check.sp (tests/test_stability_probe.py).
* The phase margin is 180 deg plus the phase of T where |T| first falls through 1, taken
* into (-180, 180] deg.
*
* Trim: every copy of master_bias is trimmed on its own imon by the one trim procedure
* (benches/include/trim_search.sp), all three in the same 7 .op runs: the reset-open copy
* (code_open), the reset-closed copy (code_closed) and the bias loop (code_bias).
*
* The closed-loop check on the real core (R7) is benches/loopstep.sp: it runs on the
* harness's csa_core (the extracted layout), whose operating point ngspice does not find
* together with the copies' 1 MH holds; each deck's own .op converges alone.
.param code_open=16 code_closed=16 code_bias=16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/cable.sp
.include $ROOT/benches/include/thresholds.sp
* the charge loop's own blocks (csa_core's children are not listed cells; a listed csa_core
* brings its schematic files, which these are)
.include $ROOT/ip/csa_amp.spice
.include $ROOT/ip/csa_feedback.spice
.include $ROOT/ip/reset_switch.spice

* the charge loop of csa_core, cut at amp_out; rsw/rswb drive the reset switch; tcode is
* the copy's own trim word
.subckt csa_loop_copy x a in rsw rswb vdd vss tcode=16
.param tb0={tcode-2*floor(tcode/2)} tb1={floor(tcode/2)-2*floor(tcode/4)}
.param tb2={floor(tcode/4)-2*floor(tcode/8)} tb3={floor(tcode/8)-2*floor(tcode/16)}
.param tb4={floor(tcode/16)-2*floor(tcode/32)}
Xbias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd vss master_bias
Vvref vrefs vss 0.5
Rvref vrefs vref 1k
* trim word from 1 kohm, as in the harness
Et0 t0s vss vdd vss {tb0}
Et1 t1s vss vdd vss {tb1}
Et2 t2s vss vdd vss {tb2}
Et3 t3s vss vdd vss {tb3}
Et4 t4s vss vdd vss {tb4}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Vimon imon vss 0.9
* csa_core, as ip/csa_core.spice wires it (csa_amp and csa_feedback), with amp_out cut into
* a (amplifier) and x (feedback network)
Xamp  in vcm a ib_csa byp vdd vss csa_amp
Xfb   in cal x rsw rswb vdd vss csa_feedback
Rcal  cal vss 50
* detector
Cdet in vss 1p
* what amp_out drives in the top: the follower into the cable, the two comparators
Xsf   a out ib_sf byp vdd vss source_follower
Xcab  out far vss cable
Rfar  far vss 1Meg
Cfar  far vss 15p
Vthhi vths vss {vthhi}
Rthhi vths vth_hi 10k
Vthlo vtls vss {vthlo}
Rthlo vtls vth_lo 10k
Xchi  a vth_hi chi ib_hi vdd vss window_comparator
Xclo  vth_lo a clo ib_lo vdd vss window_comparator
Xbhi  chi vss vss vdd vdd above sky130_fd_sc_hd__buf_1
Xblo  clo vss vss vdd vdd below sky130_fd_sc_hd__buf_1
.ends csa_loop_copy

Vdd vdd 0 {vdd}

* DC hold of the reset-open copy below: 100 Mohm from amp_out to in, so the operating
* point is the one of a unity follower, as with the reset closed.  Its pole with Cf,
* 1/(2 pi 100M 52f) = 31 kHz, is three decades under the 15-26 MHz crossover, where it
* moves the loop gain's phase by under 0.1 deg; it lowers the loop gain under 31 kHz
* (csa_loop_gain_1khz_db is read with it).  A 1 Gohm hold left the operating point to a
* 1 Gohm x 1 pF node: at ss_cold, trimmed to code 20, Newton failed and the
* pseudo-transient landed on the railed state; a 1 MH inductor held the point in Newton
* but, being open over the pseudo-transient's time scale, railed it whenever Newton failed
* (doc/failures.md F25).  The nodeset is a first guess only.
.nodeset v(ino)=0.28 v(xo)=0.28 v(ao)=0.28

* ---- charge loop, reset open: the DC point held by 100 Mohm from amp_out to in ----
Xo xo ao ino 0 vdd vdd 0 csa_loop_copy tcode={code_open}
Ro_dc xo ino 100Meg noisy=0
Vio xo ao 0 ac 1
Iio 0 xo 0 ac 0

* ---- charge loop, reset closed ----
Xc xc ac inc vdd 0 vdd 0 csa_loop_copy tcode={code_closed}
Vic xc ac 0 ac 1
Iic 0 xc 0 ac 0

* ---- V-to-I loop of master_bias, cut at fb ----
.param bb0={code_bias-2*floor(code_bias/2)} bb1={floor(code_bias/2)-2*floor(code_bias/4)}
.param bb2={floor(code_bias/4)-2*floor(code_bias/8)} bb3={floor(code_bias/8)-2*floor(code_bias/16)}
.param bb4={floor(code_bias/16)-2*floor(code_bias/32)}
Vb_ref b_vrefs 0 0.5
Rb_ref b_vrefs b_vref 1k
Eb_t0 b_t0s 0 vdd 0 {bb0}
Eb_t1 b_t1s 0 vdd 0 {bb1}
Eb_t2 b_t2s 0 vdd 0 {bb2}
Eb_t3 b_t3s 0 vdd 0 {bb3}
Eb_t4 b_t4s 0 vdd 0 {bb4}
Rb_t0 b_t0s b_t0 1k
Rb_t1 b_t1s b_t1 1k
Rb_t2 b_t2s b_t2 1k
Rb_t3 b_t3s b_t3 1k
Rb_t4 b_t4s b_t4 1k
* outputs: imon into 0.9 V, the branches at 0.6 V (inside their compliance)
Vb_imon b_imon 0 0.9
Vb_csa b_ib_csa 0 0.6
Vb_sf b_ib_sf 0 0.6
Vb_hi b_ib_hi 0 0.6
Vb_lo b_ib_lo 0 0.6
Xb_ota b_vref b_x b_vg b_kick vdd 0 master_bias_ota
Xb_core b_a b_vg b_kick b_t0 b_t1 b_t2 b_t3 b_t4 b_imon b_ib_csa b_ib_sf b_ib_hi b_ib_lo
+ b_vcm b_byp vdd 0 master_bias_core
Vib b_x b_a 0 ac 1
Iib 0 b_x 0 ac 0

* ---- every copy of master_bias trimmed on its own imon, in the same .op runs ----
.control
set tr_params = ( code_open code_closed code_bias )
set tr_imons = ( v.xo.vimon v.xc.vimon vb_imon )
set tr_bits = ( e.xo.et e.xc.et eb_t )
.endc
.include $ROOT/benches/include/trim_search.sp

.control
set num_threads=1
op
echo "stab_amp_out_open_v = $&v(ao)"
echo "stab_amp_out_closed_v = $&v(ac)"
ac dec 40 1 3e9
* the first injection's plot (the trim's resets shift the plot numbers)
set acp = $curplot
let vxo1 = v(xo)
let ipo1 = i(vio)
let vxc1 = v(xc)
let ipc1 = i(vic)
let vxb1 = v(b_x)
let ipb1 = i(vib)
alter vio acmag=0
alter iio acmag=1
alter vic acmag=0
alter iic acmag=1
alter vib acmag=0
alter iib acmag=1
ac dec 40 1 3e9
let to = -1/(1-1/(2*({$acp}.ipo1*v(xo) - {$acp}.vxo1*i(vio)) + {$acp}.vxo1 + i(vio)))
let tc = -1/(1-1/(2*({$acp}.ipc1*v(xc) - {$acp}.vxc1*i(vic)) + {$acp}.vxc1 + i(vic)))
let tb = -1/(1-1/(2*({$acp}.ipb1*v(b_x) - {$acp}.vxb1*i(vib)) + {$acp}.vxb1 + i(vib)))
let tdbb = vdb(tb)
let tphb = 180/pi*cph(tb)
meas ac fcb when tdbb=0 fall=1
meas ac phb find tphb at=fcb
meas ac t0b find tdbb at=10
let tdbo = vdb(to)
let tdbc = vdb(tc)
let tpho = 180/pi*cph(to)
let tphc = 180/pi*cph(tc)
meas ac fco when tdbo=0 fall=1
meas ac pho find tpho at=fco
meas ac fcc when tdbc=0 fall=1
meas ac phc find tphc at=fcc
meas ac t0o find tdbo at=1e3
meas ac t0c find tdbc at=10
* 180 + phase, brought into (-180, 180]: the unwrapped phase may start a turn away
let pmo = 180 + pho - 360*floor((360 + pho)/360)
let pmc = 180 + phc - 360*floor((360 + phc)/360)
let pmb = 180 + phb - 360*floor((360 + phb)/360)
let fcb_khz = fcb/1e3
let fco_mhz = fco/1e6
let fcc_mhz = fcc/1e6
echo "csa_pm_deg = $&pmo"
echo "csa_fc_mhz = $&fco_mhz"
echo "csa_reset_pm_deg = $&pmc"
echo "csa_reset_fc_mhz = $&fcc_mhz"
echo "bias_pm_deg = $&pmb"
echo "bias_fc_khz = $&fcb_khz"
echo "bias_loop_gain_10hz_db = $&t0b"
echo "csa_loop_gain_1khz_db = $&t0o"
echo "csa_reset_loop_gain_10hz_db = $&t0c"
.endc
.end
