startup -- power-up of the whole IP: master current and vcm after a 10 us supply ramp
* The whole IP through the harness. vdd ramps from 0 to {vdd} in 10 us, every node starts
* at 0: the transient's own initial solution, with the ramp at 0 V (with `uic` the run
* started from the first guesses of nodeset_op.sp instead, and failed at tt once the
* circuit changed: doc/failures.md F38); rst is held high (reset closed) through the run, following the supply; the
* calibration input follows the supply to 0.9 V.
* Prints, in us from the moment vdd reaches 90 % of {vdd}:
*   startup_us     until imon stays within 5 % of its final value (0 if it already is),
*   vcm_settle_us  until vcm stays within 1 mV of its final value (0 if it already is),
*   byp_open_us    when the filter bypasses open (byp, from master_bias's bias-valid
*                  timer: its last fall),
* and the final imon_ua and vcm_v (taken at the end of the run, 60 us), vcm_hold_mv (vcm less
* the R_ref tap vcmr at the end: the offset that the bypass opening left on the filter,
* which decays only with R_f*C_f, about 0.1 s), trim_code (from the search).
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
* A plain DC supply for the trim search's .op runs; the ramp is put on it by `alter` just
* before the transient.  Written as `DC {vdd} PWL(...)` from the start, the search's .op
* runs read imon some 5 % low at ff_hot and picked a word 5.1 % off (doc/failures.md F27).
Vdd vdd 0 {vdd}
Ecal calsrc 0 vdd 0 {0.9/vdd}
Erst rstsrc 0 vdd 0 1
* the trim procedure first (.op runs only): the run then starts at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.save v(vdd) i(vimon) v(xdut.vcm) v(xdut.byp) v(xdut.xbias.xcore.vcmr)
.control
set num_threads=1
* the supply ramp: 0 to {vdd} in 10 us (the .op runs above used its DC value, read from
* the trim search's check .op, the current plot)
let vsup = v(vdd)
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
* the reset bench's tolerances: at ngspice's defaults the power-up's times were not
* resolved (startup_us 5.12 and 4.12 us at ss_cold for two decks whose initial solutions
* differ by 1e-21 V; 4.407 us for both at reltol 1e-4 and 1e-5: doc/failures.md F49)
option reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17
tran 10n 60u 0 50n
let imon = i(vimon)
let vcm = v(xdut.vcm)
let v90 = 0.9*vecmax(v(vdd))
let vhalf = 0.5*vecmax(v(vdd))
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran imon_end find imon at=59.9u
meas tran vcm_end find vcm at=59.9u
meas tran vcmr_end find v(xdut.xbias.xcore.vcmr) at=59.9u
let ierr = abs(imon/imon_end - 1)
let verr = abs(vcm - vcm_end)
meas tran t_imon when ierr=0.05 cross=last
meas tran t_vcm when verr=1m cross=last
meas tran t_byp when v(xdut.byp)=$&vhalf fall=last
let startup_us = 1e6*(t_imon - t90)
let vcm_settle_us = 1e6*(t_vcm - t90)
if startup_us < 0
  let startup_us = 0
end
if vcm_settle_us < 0
  let vcm_settle_us = 0
end
let byp_open_us = 1e6*(t_byp - t90)
let imon_ua = 1e6*imon_end
let vcm_hold_mv = 1e3*(vcm_end - vcmr_end)
echo "startup_us = $&startup_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "byp_open_us = $&byp_open_us"
echo "imon_ua = $&imon_ua"
echo "vcm_v = $&vcm_end"
echo "vcm_hold_mv = $&vcm_hold_mv"
.endc
.end
