stability: loop gain of each feedback loop, broken in bench copies built from the block files
* Loops:
*   csa_pm_deg        charge loop, reset open, 1 pF detector (DC held by 1 Gohm, noisy=0)
*   csa_reset_pm_deg  charge loop, reset closed: feedback through R_s (DR1)
*   bias_pm_deg       V-to-I loop of master_bias: OTA, pass device, R_ref, back to the OTA
* Each copy is the top of ip/alfchargepreamp.spice with the wire amp_out cut between the
* amplifier's output (side a: it keeps the follower, the comparators and csa_core's
* wire-load estimate) and the feedback network (side x: Cf and the reset switch), built
* from the same block files (csa_amp, reset_switch, source_follower, window_comparator,
* master_bias) and csa_core's capacitors.  Tian's double injection: Vi with + on the
* network side, Ii into the network side; T = -1/(1 - 1/(2(ip1 vx2 - vx1 ip2) + vx1 + ip2)).
* The bias loop is master_bias_ota and master_bias_core from ip/master_bias.spice, wired
* as master_bias wires them, cut between the core's fb (R_ref, driven by the pass device)
* and the OTA's fb input.  It holds fb = vref at any trim code (the DAC sits outside the
* loop), so code 16 serves; at its operating point the start-up kick is low and the vcm
* bypass is open, as in use.
* The probe and its orientation are checked on a loop with a known answer by
* tests/cases/tian_check.sp (tests/test_stability_probe.py).
* The phase margin is 180 deg plus the phase of T where |T| first falls through 1, taken
* into (-180, 180] deg.
.param code=16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/cable.sp
* the charge loop's own blocks (csa_core's children are not listed cells)
.include $ROOT/ip/csa_amp.spice
.include $ROOT/ip/csa_feedback.spice
.include $ROOT/ip/reset_switch.spice

* the charge loop of csa_core, cut at amp_out; rsw/rswb drive the reset switch
.subckt csa_loop_copy x a in rsw rswb vdd vss
Xbias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd vss master_bias
Vvref vrefs vss 0.5
Rvref vrefs vref 1k
* trim code 16: t4 high, the rest low, from 1 kohm
Rt0 t0 vss 1k
Rt1 t1 vss 1k
Rt2 t2 vss 1k
Rt3 t3 vss 1k
Rt4 vdd t4 1k
Vimon imon vss 0.9
* csa_core, as ip/csa_core.spice wires it (csa_amp and csa_feedback), with amp_out cut into
* a (amplifier) and x (feedback network)
Xamp  in vcm a ib_csa byp vdd vss csa_amp
Xfb   in cal x rsw rswb vdd vss csa_feedback
Rcal  cal vss 50
Cw_in in  vss 30f
Cw_out a  vss 20f
* detector
Cdet in vss 1p
* what amp_out drives in the top: the follower into the cable, the two comparators
Xsf   a out ib_sf byp vdd vss source_follower
Xcab  out far vss cable
Rfar  far vss 1Meg
Cfar  far vss 15p
Vthhi vths vss 0.78
Rthhi vths vth_hi 10k
Vthlo vtls vss 0.22
Rthlo vtls vth_lo 10k
Xchi  a vth_hi chi ib_hi vdd vss window_comparator
Xclo  vth_lo a clo ib_lo vdd vss window_comparator
Xbhi  chi vss vss vdd vdd above sky130_fd_sc_hd__buf_1
Xblo  clo vss vss vdd vdd below sky130_fd_sc_hd__buf_1
.ends csa_loop_copy

Vdd vdd 0 {vdd}

* ---- charge loop, reset open: the DC point held by 1 Gohm from amp_out to in ----
Xo xo ao ino 0 vdd vdd 0 csa_loop_copy
Ro_dc xo ino 1G noisy=0
Vio xo ao 0 ac 1
Iio 0 xo 0 ac 0

* ---- charge loop, reset closed ----
Xc xc ac inc vdd 0 vdd 0 csa_loop_copy
Vic xc ac 0 ac 1
Iic 0 xc 0 ac 0

* ---- V-to-I loop of master_bias, cut at fb ----
Vb_ref b_vrefs 0 0.5
Rb_ref b_vrefs b_vref 1k
Vb_t4 b_t4s 0 {vdd}
Rb_t4 b_t4s b_t4 1k
Rb_t0 b_t0 0 1k
Rb_t1 b_t1 0 1k
Rb_t2 b_t2 0 1k
Rb_t3 b_t3 0 1k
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

.control
set num_threads=1
op
echo "stab_amp_out_open_v = $&v(ao)"
echo "stab_amp_out_closed_v = $&v(ac)"
ac dec 40 1 3e9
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
let to = -1/(1-1/(2*(ac1.ipo1*v(xo) - ac1.vxo1*i(vio)) + ac1.vxo1 + i(vio)))
let tc = -1/(1-1/(2*(ac1.ipc1*v(xc) - ac1.vxc1*i(vic)) + ac1.vxc1 + i(vic)))
let tb = -1/(1-1/(2*(ac1.ipb1*v(b_x) - ac1.vxb1*i(vib)) + ac1.vxb1 + i(vib)))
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
