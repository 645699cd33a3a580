linearity: far-end output against the charge through Ccal, 2 to 32 fC (INL and linear swing)
* The whole IP (benches/include/harness.sp), one transient a step, each from a fresh
* operating point with the reset closed; the reset opens at 1 us, the detector leakage
* (10 pA drawn out of `in`) is on, and at 6 us the calibration source falls by
* Q/Ccal in 5 ns, with Ccal measured at this corner and sample by
* benches/include/ccal_probe.sp (schematic or extracted), so that the charge that flows is
* Q at every corner (DR8: read charge, the output moves up).
* Steps of Q = 2 to 20 fC for the INL fit, and on to 32 fC for the swing.  Each step is measured as in benches/gain.sp:
*   charge: Ccal x the change of v(in) - v(cal) from 50 ns before the step to the
*     measurement (positive for read charge), Ccal as the probe measured it;
*   output: v(far) 1.5 us after the step, less the baseline extrapolated from the line
*     through v(far) 2 us and 10 ns before the step.
* Written to linearity.txt in the run folder (nominal_fc = Q asked for, charge_fc, out_v) for
* measure/linearity.py, which prints inl_pct and swing_v.
.param code=16
.param tstep=6u vcal_hi=0.9 vcal_drop=0.04
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
* reset: closed (high) until 1 us, 2 ns edge
Vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
* calibration: falls by vcal_drop (set below; 0.035 to 0.75 V from 0.9 V) in 5 ns at tstep
Vcal calsrc 0 pwl(0 {vcal_hi} {tstep} {vcal_hi} {tstep+5n} {vcal_hi-vcal_drop})
* detector leakage, drawn out of `in`
Ileak in 0 10p

.save v(far) v(in) v(cal) v(calsrc) i(vimon)

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.include $ROOT/benches/include/ccal_probe.sp
.control
set num_threads=1
set ccals = "$&ccal"
echo nominal_fc charge_fc out_v > linearity.txt
foreach q 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32
  let drop = $q * 1e-15 / $ccals
  set drops = "$&drop"
  alterparam vcal_drop = $drops
  reset
  tran 1n 7.6u 0 5n
  let vc = v(calsrc)
  let chalf = (vc[0] + vc[length(vc) - 1]) / 2
  meas tran lin_t_step when v(calsrc)=$&chalf cross=1
  let tq0 = lin_t_step - 50e-9
  let tm = lin_t_step + 1.5e-6
  let tb1 = lin_t_step - 2e-6
  let tb0 = lin_t_step - 10e-9
  meas tran lin_vin0 find v(in) at=$&tq0
  meas tran lin_vin1 find v(in) at=$&tm
  meas tran lin_vcal0 find v(cal) at=$&tq0
  meas tran lin_vcal1 find v(cal) at=$&tm
  let ccal = $ccals
  let qfc = ccal * ((lin_vin1 - lin_vcal1) - (lin_vin0 - lin_vcal0)) * 1e15
  meas tran lin_vb1 find v(far) at=$&tb1
  meas tran lin_vb0 find v(far) at=$&tb0
  meas tran lin_vm find v(far) at=$&tm
  let dv = lin_vm - (lin_vb0 + (lin_vb0 - lin_vb1) / (tb0 - tb1) * (tm - tb0))
  set qs = "$&qfc"
  set dvs = "$&dv"
  echo $q $qs $dvs >> linearity.txt
  echo "lin_step_$q = $qs fC, $dvs V"
end
.endc
.end
