powerup -- the filter bypasses after a supply ramp, a power-off and a trim write
* The whole IP through the harness, trimmed first (benches/include/trim_search.sp). Every
* node starts at 0 (uic); rst is held high (reset closed) through the run, following the
* supply, so amp_out follows vcm; the calibration input follows the supply to 0.9 V.
* The supply waveform, from these parameters:
*   tr    ramp time, 0 to {vdd} (1 us to 1 ms),
*   toff  0: no power-off; else, tsu after the first ramp, vdd falls to 0 in 1 us, stays
*         off for toff and ramps up again in tr,
*   tw    1: a trim write tsu after the (last) ramp: bit t0 of the searched code is
*         turned over (code +-1, one LSB, 3 % of every bias current); 0: none.
* The default case (tr=10u toff=50u tw=1) is the one in CI; `make powerup` runs the ramps.
* The tail current of csa_amp and the follower's current source are read through bench
* replicas of their devices (W=1000 L=0.5 nf=100, as in ip/csa_amp.spice and
* ip/source_follower.spice), driven by copies of the filtered gate (vbtf, pbf) and of the
* unfiltered diode (vbt, pb), with the drain at the device's own drain voltage: their
* ratio is the device's current against the value that its filter settles to. Each gate
* copy reaches its replica through 10 kohm (~30 ns with the gate): fed straight from an
* ideal source, the replica's gate capacitance (a few pF) carried the trapezoidal
* integration's step-to-step ringing into the ammeters, and two replicas at equal gate
* voltages read up to 2 % apart.
* Judged windows: from 2 us after the bypass last opened (byp falls) after the start of
* the last ramp, to the trim write (or the end); with tw=1 also from 2 us after the bypass
* opened again after the write, to the end. Prints the worst over the windows:
*   tail_err_pct, sf_err_pct  largest |I(filtered gate)/I(diode) - 1| of the csa_amp tail
*                 and of the follower's source, in %,
*   vcm_err_mv    largest |vcm - vcmr| (vcmr: the tap on R_ref that vcm is filtered from),
*   amp_out_min_v, amp_out_max_v  the extremes of amp_out,
* and byp_open_us (the opening, in us after the start of the last ramp), byp_close_us and
* byp_reopen_us (tw=1: from the trim write until byp is high again, and until it falls
* again), trim_code (from the search). A bypass that does not open 2 us before the end of
* a window leaves none of the error figures; one that does not close or open again after
* the write leaves no figure for it, and the failed measure voids the run.
.param code=16
.param tr=10u toff=50u tw=1
* tsu: from the supply being up to the power-off or the trim write; tset: from the last
* event (the supply being up, or the trim write) to the end of the run
.param tsu=25u tset=25u
.param ta={tr+tsu}
.param tb={toff > 0 ? ta+1u+toff : 0}
.param tup={tb+tr}
.param twr={tup+tsu}
.param tend={tw > 0 ? twr+tset : tup+tset}
.param t1end={tw > 0 ? twr : tend}
.param voff={toff > 0 ? 0 : vdd}
.param toffx={toff > 0 ? toff : 1u}
.param tmax={min(max(tr/2000, 20n), 250n)}
.csparam tb={tb}
.csparam tup={tup}
.csparam twr={twr}
.csparam tend={tend}
.csparam t1end={t1end}
.csparam tmax={tmax}
.csparam twon={tw}
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
* A plain DC supply for the trim search's .op runs; the waveform is put on it by `alter`
* just before the transient (as in benches/startup.sp).  Written as `DC {vdd} PWL(...)`,
* every trial .op at ff_hot fell back to ngspice's pseudo-transient, which follows the
* waveform from 0 V, and the search's check read imon 15.5 % off (doc/failures.md F27, F32).
Vdd vdd 0 {vdd}
.csparam pw_t1={tr}
.csparam pw_t2={ta}
.csparam pw_t3={ta+1u}
.csparam pw_v3={voff}
.csparam pw_t4={ta+1u+toffx}
.csparam pw_t5={ta+1u+toffx+tr}
Ecal calsrc 0 vdd 0 {0.9/vdd}
Erst rstsrc 0 vdd 0 1
* trim write: a current into t0 through the harness's 1 kohm (Rt0, from t0s = b0*vdd)
* turns the pin over, to (1-b0)*vdd, in 20 ns at twr; no current before, so no load
Vtws tws 0 PWL(0 0 {twr} 0 {twr+20n} {tw})
Btw 0 t0 I = (v(vdd) - 2*v(t0s)) / 1k * v(tws)
* replicas (bench only): the csa_amp tail at its filtered gate and at the diode's voltage.
* The core is drawn: its inner nets carry the extracted netlist's names (xamp_vbtf for
* xamp.vbtf; a run with --schematic needs the dotted names).
Egtf gtfe 0 xdut.xcore.xamp_vbtf 0 1
Egtr gtre 0 xdut.xcore.xamp_vbt 0 1
Rgtf gtfe gtf 10k noisy=0
Rgtr gtre gtr 10k noisy=0
Edt  dt  0 xdut.xcore.xamp_tail 0 1
Vtf vdd stf 0
Vtr vdd str 0
XRtf dt gtf stf vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
XRtr dt gtr str vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
* and the follower's current source
Egsf gsfe 0 xdut.xsf.pbf 0 1
Egsr gsre 0 xdut.xsf.pb 0 1
Rgsf gsfe gsf 10k noisy=0
Rgsr gsre gsr 10k noisy=0
Eds  ds  0 out 0 1
Vsf vdd ssf 0
Vsr vdd ssr 0
XRsf ds gsf ssf vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
XRsr ds gsr ssr vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
* the trim procedure first (.op runs only): the run then starts at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.save v(vdd) v(xdut.byp) v(xdut.vcm) v(xdut.xbias.xcore.vcmr) v(amp_out) v(t0)
+ i(vtf) i(vtr) i(vsf) i(vsr) i(vimon)
.control
set num_threads=1
* the supply's waveform: 0 to {vdd} in tr, a power-off from ta+1u (toff > 0), a ramp back
let vsup = v(vdd)
alter @vdd[pwl] = [ 0 0 $&pw_t1 $&vsup $&pw_t2 $&vsup $&pw_t3 $&pw_v3 $&pw_t4 $&pw_v3 $&pw_t5 $&vsup ]
tran 10n $&tend 0 $&tmax uic
let vhalf = 0.5*vecmax(v(vdd))
let tail_err = abs(i(vtf)/i(vtr) - 1)
let sf_err = abs(i(vsf)/i(vsr) - 1)
let vcm_err = abs(v(xdut.vcm) - v(xdut.xbias.xcore.vcmr))
* the last ramp: the bypass's last opening before t1end (closed1 falls there; if the
* bypass is still closed at t1end, closed1 falls at t1end and no figure is printed)
let closed1 = (v(xdut.byp) gt vhalf) * (time ge tb) * (time lt t1end)
meas tran t_open1 when closed1=0.5 fall=last
let t_from = t_open1 + 2u
let t_to = t1end - 0.1u
if t_from < t_to
  meas tran tail1 max tail_err from=$&t_from to=$&t_to
  meas tran sf1 max sf_err from=$&t_from to=$&t_to
  meas tran vcm1 max vcm_err from=$&t_from to=$&t_to
  meas tran amplo1 min v(amp_out) from=$&t_from to=$&t_to
  meas tran amphi1 max v(amp_out) from=$&t_from to=$&t_to
  let byp_open_us = 1e6*(t_open1 - tb)
  echo "byp_open_us = $&byp_open_us"
  let judged = 1
else
  echo "powerup: the bypass did not open 2 us before the end of the ramp case"
  let judged = 0
end
* the trim write: the bypass must close, and open again once the timer has run
if twon > 0
  meas tran t_close when v(xdut.byp)=$&vhalf rise=1 td=$&twr
  let byp_close_us = 1e6*(t_close - twr)
  echo "byp_close_us = $&byp_close_us"
  let closed2 = (v(xdut.byp) gt vhalf) * (time ge twr)
  meas tran t_open2 when closed2=0.5 fall=last
  let byp_reopen_us = 1e6*(t_open2 - twr)
  echo "byp_reopen_us = $&byp_reopen_us"
  let t_from2 = t_open2 + 2u
  let t_to2 = tend - 0.1u
  if t_from2 < t_to2
    meas tran tail2 max tail_err from=$&t_from2 to=$&t_to2
    meas tran sf2 max sf_err from=$&t_from2 to=$&t_to2
    meas tran vcm2 max vcm_err from=$&t_from2 to=$&t_to2
    meas tran amplo2 min v(amp_out) from=$&t_from2 to=$&t_to2
    meas tran amphi2 max v(amp_out) from=$&t_from2 to=$&t_to2
    if tail2 > tail1
      let tail1 = tail2
    end
    if sf2 > sf1
      let sf1 = sf2
    end
    if vcm2 > vcm1
      let vcm1 = vcm2
    end
    if amplo2 < amplo1
      let amplo1 = amplo2
    end
    if amphi2 > amphi1
      let amphi1 = amphi2
    end
  else
    echo "powerup: the bypass did not open again 2 us before the end of the run"
    let judged = 0
  end
end
if judged > 0
  let tail_err_pct = 100*tail1
  let sf_err_pct = 100*sf1
  let vcm_err_mv = 1e3*vcm1
  echo "tail_err_pct = $&tail_err_pct"
  echo "sf_err_pct = $&sf_err_pct"
  echo "vcm_err_mv = $&vcm_err_mv"
  echo "amp_out_min_v = $&amplo1"
  echo "amp_out_max_v = $&amphi1"
end
.endc
.end

