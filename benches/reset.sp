reset bench: settling and pedestal after a 500 ns reset of a 10 fC signal (DR1)
* The whole IP in the harness (detector 1 pF and 10 pA leakage, 1 m cable, far end).
* rstsrc (50 ohm to rst, 2 ns edges; high = switch closed):
*   0-4 us      closed.  At 0.5 us a 10 fC calibration step kicks the reset-closed loop;
*               the loop is left closed 3.5 us more, long enough for ringing or a
*               sustained oscillation to show: closed_pp_mv is the peak-to-peak of amp_out
*               over its last 1.5 us (a stable loop leaves well under 1 mV);
*               closed_offset_mv = amp_out - vcm at 3.9 us (a stuck amplifier shows here).
*   4 us        opens; the detector leakage ramps the output by 0.2 mV/us.
*   5 us        falling cal step of 0.2 V = 10 fC of read charge: the output rises.
*   7-7.5 us    the reset pulse, 500 ns (rstsrc 50 % to 50 %), clears the 10 fC.
*   7.5-18.5 us after the opening: 11 us for the baseline fit (6-10 us after the opening).
* Written to the run folder: reset.txt (time, far-end output v_out) and
* reset_info.txt (t_close, t_open: rst_i, the switch drive, crossing vdd/2).
* measure/reset.py prints settle_us, pedestal_mv and signal_mv.
.param code=16
.include $ROOT/benches/include/harness.sp
Vdd vdd 0 {vdd}
Ileak in 0 10p
Vcal calsrc 0 PWL(0 0.9 0.5u 0.9 0.505u 0.7 5u 0.7 5.005u 0.5)
Vrst rstsrc 0 PWL(0 {vdd} 4u {vdd} 4.002u 0 7u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0)

.control
set num_threads=1
save v(far) v(amp_out) v(xdut.rst_i) v(vdd) v(xdut.vcm)
tran 0.5n 18.5u 0 5n
let half = mean(v(vdd))/2
meas tran closed_pp pp v(amp_out) from=2.5u to=4u
let closed_pp_mv = 1e3*closed_pp
echo "closed_pp_mv = $&closed_pp_mv"
* amp_out against vcm with the switch closed: a few mV in a working amplifier
meas tran amp_closed find v(amp_out) at=3.9u
meas tran vcm_closed find v(xdut.vcm) at=3.9u
let closed_offset_mv = 1e3*(amp_closed - vcm_closed)
echo "closed_offset_mv = $&closed_offset_mv"
meas tran t_close when v(xdut.rst_i)=half rise=1 from=6u
meas tran t_open when v(xdut.rst_i)=half fall=1 from=7.2u
echo "t_close = $&t_close" > reset_info.txt
echo "t_open = $&t_open" >> reset_info.txt
set wr_singlescale
set wr_vecnames
let v_out = v(far)
wrdata reset.txt v_out
.endc
.end
