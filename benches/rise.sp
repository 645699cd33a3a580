rise bench: 10-90 % rise time at the far end for a 2 fC and a 20 fC step
* The whole IP in the harness (detector 1 pF and 10 pA leakage, 1 m cable, far end).
* The reset (rstsrc, 2 ns edges) is closed for the operating point and opens at 0.2 us;
* at t_step = 1 us the calibration source falls by 40 mV (2 fC of read charge, 50 fF x
* dV) in 5 ns; a second run repeats it with 400 mV (20 fC).
* Written to the run folder: rise_small.txt and rise_large.txt (time, far-end output
* v_out) and rise_info.txt (t_step).  measure/rise.py prints rise_ns, the worse of the two.
* closed_offset_mv (amp_out - vcm with the switch closed) shows a stuck amplifier at once.
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
Ileak in 0 10p
Vcal calsrc 0 PWL(0 0.9 1u 0.9 1.005u 0.86)
Vrst rstsrc 0 PWL(0 {vdd} 0.2u {vdd} 0.202u 0)

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(far) v(amp_out) v(xdut.vcm)
echo "t_step = 1e-6" > rise_info.txt
* 2 fC
tran 0.1n 2.6u 0 0.2n
* amp_out against vcm with the switch closed: a few mV in a working amplifier
meas tran amp_closed find v(amp_out) at=0.15u
meas tran vcm_closed find v(xdut.vcm) at=0.15u
let closed_offset_mv = 1e3*(amp_closed - vcm_closed)
echo "closed_offset_mv = $&closed_offset_mv"
let v_out = v(far)
wrdata rise_small.txt v_out
* 20 fC
alter @vcal[pwl] = [ 0 0.9 1u 0.9 1.005u 0.5 ]
tran 0.1n 2.6u 0 0.2n
let v_out = v(far)
wrdata rise_large.txt v_out
.endc
.end
