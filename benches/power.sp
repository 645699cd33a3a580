power bench: mean vdd power of the whole IP, idle, from a settled transient
* The whole IP in the harness, all nodes from 0 (uic): vdd ramps 0 -> {vdd} in 10 us,
* the reset is held closed (rstsrc follows vdd) until 80 us, as the controller holds it
* while rst_n is low, and then opens; no signal, detector leakage on.  power_mw is the mean
* of v(vdd) x i(vdd) over 90-100 us; power_drift_pct compares its two halves (settled: a
* fraction of a percent); amp_out, vcm, above and below at 100 us show the idle state.  A transient, not an .op: an .op that fails silently becomes a
* transient that may leave the comparators' latches anywhere.
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
* DC {vdd} serves the trim search's .op runs (reset closed); the transient follows the PWLs
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Ileak in 0 10p
Vcal calsrc 0 0.9
Vrst rstsrc 0 DC {vdd} PWL(0 0 10u {vdd} 80u {vdd} 80.002u 0)

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.control
set num_threads=1
save v(vdd) i(vdd) v(amp_out) v(xdut.vcm) v(above) v(below)
tran 1n 100u 0 10n uic
let pvdd = -v(vdd)*i(vdd)
meas tran p1 avg pvdd from=90u to=95u
meas tran p2 avg pvdd from=95u to=100u
meas tran pall avg pvdd from=90u to=100u
meas tran amp_out_v find v(amp_out) at=100u
meas tran vcm_v find v(xdut.vcm) at=100u
meas tran vcm_30 find v(xdut.vcm) at=30u
meas tran vcm_50 find v(xdut.vcm) at=50u
meas tran vcm_80 find v(xdut.vcm) at=80u
meas tran above_v find v(above) at=100u
meas tran below_v find v(below) at=100u
let power_mw = 1e3*pall
let power_drift_pct = 100*abs(p2 - p1)/pall
let idd_ma = 1e3*pall/v(vdd)[length(v(vdd))-1]
echo "power_mw = $&power_mw"
echo "power_drift_pct = $&power_drift_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
