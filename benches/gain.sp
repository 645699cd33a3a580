gain: charge gain at the far end of the cable, per charge that flowed through Ccal
* The whole IP (benches/include/harness.sp).  The reset is closed from the start and opens
* at 1 us; the detector leakage (10 pA drawn out of `in`) is on.  At 6 us, 5 us after the
* opening, the calibration source falls in 5 ns by 10 fC / Ccal, with Ccal measured at
* this corner and sample by benches/include/ccal_probe.sp (the capacitance from `cal` to
* `in`, schematic or extracted; 0.2 V at 50 fF, 0.17-0.23 V over the cap corners), so that
* 10 fC of read charge flows whatever the corner (DR8: a falling step injects read charge,
* which moves the output up).
*
* gain_mv_fc = far-end step 1.5 us after the step / charge that really flowed through Ccal.
*   charge: Ccal x the change of v(in) - v(cal) from 50 ns before the step to the
*     measurement; finite loop gain leaves `in` moving a little, so this differs from
*     50 fF x 0.2 V, and Ccal moves with the cap corner and its mismatch draw.
*   step: v(far) 1.5 us after the step, less the baseline extrapolated from the line
*     through v(far) 2 us and 10 ns before the step (the leakage ramp, 10 pA / Cf x A_sf
*     = 0.17 mV/us, plus any slow settling left from the opening).
* The step and opening times are read from the waveforms, not assumed.
* Sign check (DR8): the charge must be read charge (> 0) and the far end must move up;
* otherwise gain_mv_fc is printed as failed, so the run has no figure.
.param code=16
.param tstep=6u vcal_hi=0.9 vcal_drop=0.2 cal_dir=1
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
* reset: closed (high) until 1 us, 2 ns edge
Vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
* calibration: falls by vcal_drop (set below from Ccal) in 5 ns at tstep; cal_dir = -1
* makes it rise, the wrong sign, which must leave the run without a figure
Vcal calsrc 0 pwl(0 {vcal_hi} {tstep} {vcal_hi} {tstep+5n} {vcal_hi-cal_dir*vcal_drop})
* detector leakage, drawn out of `in`
Ileak in 0 10p

.save v(far) v(in) v(cal) v(calsrc) v(rstsrc) i(vimon)

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.include $ROOT/benches/include/ccal_probe.sp
.control
set num_threads=1
* the step that puts 10 fC through this corner's Ccal
set ccals = "$&ccal"
let drop = 10e-15 / ccal
set drops = "$&drop"
alterparam vcal_drop = $drops
reset
tran 1n 7.6u 0 5n
* event times from the drives themselves
let vr = v(rstsrc)
let rhalf = vr[0] / 2
meas tran gain_t_open when v(rstsrc)=$&rhalf fall=1
let vc = v(calsrc)
let chalf = (vc[0] + vc[length(vc) - 1]) / 2
meas tran gain_t_step when v(calsrc)=$&chalf cross=1
let tq0 = gain_t_step - 50e-9
let tm = gain_t_step + 1.5e-6
let tb1 = gain_t_step - 2e-6
let tb0 = gain_t_step - 10e-9
* charge through Ccal: C x the change of v(in) - v(cal), C as measured by the probe
meas tran gain_vin0 find v(in) at=$&tq0
meas tran gain_vin1 find v(in) at=$&tm
meas tran gain_vcal0 find v(cal) at=$&tq0
meas tran gain_vcal1 find v(cal) at=$&tm
let ccal = $ccals
let qfc = ccal * ((gain_vin1 - gain_vcal1) - (gain_vin0 - gain_vcal0)) * 1e15
let ccal_ff = ccal * 1e15
* far-end step over the extrapolated baseline
meas tran gain_vb1 find v(far) at=$&tb1
meas tran gain_vb0 find v(far) at=$&tb0
meas tran gain_vm find v(far) at=$&tm
let slope = (gain_vb0 - gain_vb1) / (tb0 - tb1)
let dv = gain_vm - (gain_vb0 + slope * (tm - tb0))
let dvmv = dv * 1e3
let slope_mv_us = slope * 1e-6 * 1e3
let g = dvmv / qfc
echo "gain_ccal_ff = $&ccal_ff"
echo "gain_q_fc = $&qfc"
echo "gain_step_mv = $&dvmv"
echo "gain_leak_slope_mv_us = $&slope_mv_us"
if qfc > 0 & dv > 0
  echo "gain_mv_fc = $&g"
else
  echo "gain: wrong sign: a falling cal step must inject read charge and move the far end up"
  echo "gain_mv_fc = failed"
end
.endc
.end
