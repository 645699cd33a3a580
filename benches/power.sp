power bench: mean vdd power of the whole IP, idle, from a settled transient
* The whole IP in the harness at the trimmed code, idle: no signal, detector leakage on.
* The transient starts from the operating point at that code, with the reset closed
* (rstsrc at vdd, as the controller holds it while rst_n is low), and the reset opens at
* 1 us.  That point must be Newton's (gmin and source stepping included): one found only
* by ngspice's pseudo-transient fallback leaves the filter nodes unsettled and the
* latches anywhere, so the post (measure/opcheck.py) refuses the run when the log holds one
* after the trim search's mark trim_word_op (its check .op, and the transient's own).  power_mw is the mean of v(vdd) x i(vdd) over 3-5 us; power_drift_pct
* compares its two halves (settled: a fraction of a percent); amp_out, vcm, above and
* below at 5 us show the idle state, vcm_0 and vcm_1 vcm at the start and at the opening.
* Until the last review the bench powered up (a 10 us ramp, `uic`), held the reset to 80 us and averaged
* over 90-100 us, a 100 us transient: 5.1989 mW at tt against 5.1969 mW from this start.  The
* 0.002 mW is what the filter bypasses left on the filtered gates of the follower's source
* and csa_amp's tail when they opened (0.08 and 0.14 mV at 90-100 us, relaxing with
* 0.14-0.19 ms): that run's own power against the follower's offset goes to 5.1968-5.1970 mW
* at none (doc/review.md, R12).
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
Ileak in 0 10p
Vcal calsrc 0 0.9
Vrst rstsrc 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.control
set num_threads=1
save v(vdd) i(vdd) v(amp_out) v(xdut.vcm) v(above) v(below)
* a mark in the log: the transient's operating point comes after it
echo "power_tran"
tran 1n 5u 0 10n
let pvdd = -v(vdd)*i(vdd)
meas tran p1 avg pvdd from=3u to=4u
meas tran p2 avg pvdd from=4u to=5u
meas tran pall avg pvdd from=3u to=5u
meas tran amp_out_v find v(amp_out) at=5u
meas tran vcm_v find v(xdut.vcm) at=5u
meas tran vcm_0 find v(xdut.vcm) at=0
meas tran vcm_1 find v(xdut.vcm) at=1u
meas tran above_v find v(above) at=5u
meas tran below_v find v(below) at=5u
let power_mw = 1e3*pall
let power_drift_pct = 100*abs(p2 - p1)/pall
let idd_ma = 1e3*pall/v(vdd)[length(v(vdd))-1]
echo "power_mw = $&power_mw"
echo "power_drift_pct = $&power_drift_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
