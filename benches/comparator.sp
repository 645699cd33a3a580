comparator bench: window_comparator at both thresholds (DR5)
* One cell, two uses, wired as the top wires them.  `hi` (above): inp = a slow ramp across
* vth_hi, inn = the threshold; `lo` (below): inp = the threshold, inn = a slow ramp across
* vth_lo.  The ramp stands in for amp_out (closed-loop CSA output: 1 kohm and the
* test-point load); the thresholds (benches/include/thresholds.sp, as in the harness) come
* from 10 kohm.  Each output drives a kit sky130_fd_sc_hd__buf_1, as in the top.
* ib: 10 uA sourced into the pin (master_bias output, bench stand-in with 10 Mohm).
* Transient 1, both ways at 0.5 mV/us (delay x slope < 0.1 mV of trip error): the trip
* points as amp_out less its threshold when the output crosses vdd/2:
*   hi_assert_mv, hi_release_mv   amp_out - vth_hi where `above` rises, falls;
*   lo_assert_mv, lo_release_mv   amp_out - vth_lo where `below` rises, falls;
*   *_trip_err_mv = the mean of the two, *_hyst_mv = their distance (positive).
* The project's rows bound them with mismatch (signoff/alfchargepreamp.toml).
* Transient 2 (fine time step): steps of +-20 mV about the threshold with 2 ns edges;
*   delay from the input crossing the threshold to out at vdd/2, each way.
* Common-mode range from .op points (a dc sweep of the common mode, both inputs from
* 10 kohm): cmr_lo_v..cmr_hi_v is the range about 0.5 V where a +20 mV and a -20 mV
* input are both decided right and the tail and pair stay saturated (|V_DS| >= |V_DSAT|).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include $ROOT/benches/include/thresholds.sp
.param thi={vthhi} tlo={vthlo} dvr=0.025 dvs=0.020
.csparam thi_c={thi} tlo_c={tlo} dvs_c={dvs}
Vdd vdd 0 {vdd}

* ---- hi: ramp across vth_hi, on inp ----
Vrh rh 0 PWL(0 {thi-dvr} 2u {thi-dvr} 102u {thi+dvr} 104u {thi+dvr} 204u {thi-dvr})
Rrh rh inph 1k
Cinh inph 0 0.5p
Vth th 0 {thi}
Rth th innh 10k
Iibh vdd ibh 10u
Ribh vdd ibh 10Meg
Xhi inph innh outh ibh vdd 0 window_comparator
Xbh outh 0 0 vdd vdd bufh sky130_fd_sc_hd__buf_1
Cbh bufh 0 5f

* ---- lo: ramp across vth_lo, on inn (the threshold on inp, as in the top) ----
Vrl rl 0 PWL(0 {tlo-dvr} 2u {tlo-dvr} 102u {tlo+dvr} 104u {tlo+dvr} 204u {tlo-dvr})
Rrl rl innl 1k
Cinl innl 0 0.5p
Vtl tl 0 {tlo}
Rtl tl inpl 10k
Iibl vdd ibl 10u
Ribl vdd ibl 10Meg
Xlo inpl innl outl ibl vdd 0 window_comparator
Xbl outl 0 0 vdd vdd bufl sky130_fd_sc_hd__buf_1
Cbl bufl 0 5f

* ---- common-mode range: +20 mV (must be high) and -20 mV (must be low) at common mode vc ----
Vc vc 0 0.5
Vdp vcp vc 0.02
Vdn vcn vc -0.02
Rcpp vcp inpp 10k
Rcpn vc innp 10k
Rcnp vcn inpn 10k
Rcnn vc innn 10k
Iibp vdd ibp 10u
Ribp vdd ibp 10Meg
Iibn vdd ibn 10u
Ribn vdd ibn 10Meg
Xcp inpp innp outp ibp vdd 0 window_comparator
Xcn inpn innn outn ibn vdd 0 window_comparator
Xbp outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_1
Xbn outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_1

.control
set num_threads=1
* ---------------- common-mode range from .op points ----------------
* tail and pair of both instances in saturation (|V_DS| >= |V_DSAT|) and both decisions right
save v(vc) v(vdd) v(outp) v(outn)
+ @m.xcp.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcp.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcn.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcn.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcn.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcn.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcn.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcn.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc Vc -0.3 1.6 0.005
let half = v(vdd)/2
let mtp = abs(@m.xcp.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcp.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m1p = abs(@m.xcp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2p = abs(@m.xcp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mtn = abs(@m.xcn.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcn.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m1n = abs(@m.xcn.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcn.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2n = abs(@m.xcn.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcn.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vcs = v(vc)
let ok = (v(outp) gt half) and (v(outn) lt half)
let ok = ok and (mtp ge 0) and (m1p ge 0) and (m2p ge 0) and (mtn ge 0) and (m1n ge 0) and (m2n ge 0)
* index of 0.5 V in the sweep
let imid = 160
let okmid = ok[imid]
if okmid = 0
  echo "error: comparator wrong or out of saturation at 0.5 V common mode"
  quit 1
end
let npt = length(ok)
let i = imid
while i gt 0
  let im = i - 1
  if ok[im] = 0
    break
  end
  let i = im
end
let cmr_lo_v = vcs[i]
let i = imid
while i lt npt - 1
  let ip = i + 1
  if ok[ip] = 0
    break
  end
  let i = ip
end
let cmr_hi_v = vcs[i]
echo "cmr_lo_v = $&cmr_lo_v"
echo "cmr_hi_v = $&cmr_hi_v"
* saturation margins at the two thresholds (+20 mV instance): tail at 0.78 V, pair at 0.22 V
let ih = 216
let il = 104
let tail_margin_hi_mv = 1e3*mtp[ih]
let pa = m1p[il]
let pbm = m2p[il]
let pair_margin_lo_mv = 1e3*(pa + pbm - abs(pa - pbm))/2
echo "pair_margin_lo_mv = $&pair_margin_lo_mv"
echo "tail_margin_hi_mv = $&tail_margin_hi_mv"
destroy all

* ---------------- slow ramps, both ways ----------------
save v(inph) v(innh) v(outh) v(inpl) v(innl) v(outl) v(vdd)
tran 0.1n 206u 0 20n
let half = mean(v(vdd))/2
let dh = v(inph) - v(innh)
let dl = v(inpl) - v(innl)
meas tran th_up when v(outh)=half rise=1
meas tran th_dn when v(outh)=half fall=1
meas tran tl_up when v(outl)=half rise=1
meas tran tl_dn when v(outl)=half fall=1
meas tran vh_up find dh at=th_up
meas tran vh_dn find dh at=th_dn
meas tran vl_up find dl at=tl_up
meas tran vl_dn find dl at=tl_dn
* amp_out less the threshold: +dh for `above`, -dl for `below` (amp_out on inn)
let hi_assert_mv = 1e3*vh_up
let hi_release_mv = 1e3*vh_dn
let lo_assert_mv = -1e3*vl_up
let lo_release_mv = -1e3*vl_dn
let hi_trip_err_mv = (hi_assert_mv + hi_release_mv)/2
let hi_hyst_mv = hi_assert_mv - hi_release_mv
let lo_trip_err_mv = (lo_assert_mv + lo_release_mv)/2
let lo_hyst_mv = lo_release_mv - lo_assert_mv
echo "hi_assert_mv = $&hi_assert_mv"
echo "hi_release_mv = $&hi_release_mv"
echo "lo_assert_mv = $&lo_assert_mv"
echo "lo_release_mv = $&lo_release_mv"
echo "hi_trip_err_mv = $&hi_trip_err_mv"
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "lo_trip_err_mv = $&lo_trip_err_mv"
echo "lo_hyst_mv = $&lo_hyst_mv"
* ---------------- steps of +-20 mV about each threshold, 2 ns edges ----------------
* delay: from the input through the threshold (differential zero) to out at vdd/2; the lo
* instance's amp_out is on inn, so its output rises as amp_out falls (dl = inp - inn rises)
let h1 = thi_c - dvs_c
let h2 = thi_c + dvs_c
let l1 = tlo_c - dvs_c
let l2 = tlo_c + dvs_c
alter @vrh[pwl] = [ 0 $&h1 2u $&h1 2.002u $&h2 4u $&h2 4.002u $&h1 6u $&h1 ]
alter @vrl[pwl] = [ 0 $&l1 2u $&l1 2.002u $&l2 4u $&l2 4.002u $&l1 6u $&l1 ]
tran 0.01n 6u 0 0.5n
let half = mean(v(vdd))/2
let dh = v(inph) - v(innh)
let dl = v(inpl) - v(innl)
meas tran dh_r trig dh val=0 rise=1 targ v(outh) val=half rise=1
meas tran dh_f trig dh val=0 fall=1 targ v(outh) val=half fall=1
meas tran dl_r trig dl val=0 rise=1 targ v(outl) val=half rise=1
meas tran dl_f trig dl val=0 fall=1 targ v(outl) val=half fall=1
let hi_delay_rise_ns = 1e9*dh_r
let hi_delay_fall_ns = 1e9*dh_f
let lo_delay_rise_ns = 1e9*dl_r
let lo_delay_fall_ns = 1e9*dl_f
echo "hi_delay_rise_ns = $&hi_delay_rise_ns"
echo "hi_delay_fall_ns = $&hi_delay_fall_ns"
echo "lo_delay_rise_ns = $&lo_delay_rise_ns"
echo "lo_delay_fall_ns = $&lo_delay_fall_ns"
.endc
.end
