reset bench: settling and pedestal after a 500 ns reset of 10 fC and of a signal just past vth_hi (DR1, R3)
* The whole IP in the harness (detector 1 pF and 10 pA leakage, 1 m cable, far end).
* rstsrc (50 ohm to rst, 2 ns edges; high = switch closed):
*   0-4 us      closed.  At 0.5 us a 10 fC calibration step kicks the reset-closed loop;
*               the loop is left closed 3.5 us more, long enough for ringing or a
*               sustained oscillation to show: closed_pp_mv is the peak-to-peak of amp_out
*               over its last 1.5 us (a stable loop leaves well under 1 mV);
*               closed_offset_mv = amp_out - vcm at 3.9 us (a stuck amplifier shows here).
*   4 us        opens; the detector leakage ramps the output by 0.2 mV/us.
*   5 us        falling cal step of 10 fC of read charge: the output rises.
*   7-7.5 us    reset pulse 1, 500 ns (rstsrc 50 % to 50 %), clears the 10 fC.
*   18 us       falling cal step of the charge that takes amp_out just past vth_hi at this
*               corner: the level at which the controller resets (R3).  The charge is
*               set from this corner's own Cf and baseline, read from the same run at
*               6.9 us: Q = Cf (vth_hi + 15 mV - baseline - leakage ramp to 18 us);
*               about 26 fC at tt, 0.52 V at amp_out.  Vcal's last value, the level
*               after this step, is set by `alter` while the run is paused at 6.9 us
*               (the netlist holds no step there: no .op sees that value).
*   20-20.5 us  reset pulse 2 clears it.
*   6-10 us after each opening: the baseline fit of measure/reset.py.
* The calibration source starts at 1.5 V so that every step stays above 0.4 V.
* Written to the run folder: reset.txt (time, far-end output v_out) and reset_info.txt
* (t_close, t_open, t_close_hi, t_open_hi: rst_i, the switch drive, crossing vdd/2;
* amp_hi_v: amp_out over the 200 ns before reset 2; vth_hi_v: the threshold node).
* measure/reset.py prints, for each case, the settling time from the opening and from the
* start of the reset, the pedestal and the signal, and settle_us and pedestal_mv, the worse
* of the two cases.
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
Ileak in 0 10p
Vcal calsrc 0 PWL(0 1.5 0.5u 1.5 0.505u 1.3 5u 1.3 5.005u 1.1 18u 1.1 18.005u 1.1)
Vrst rstsrc 0 PWL(0 {vdd} 4u {vdd} 4.002u 0 7u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0
+ 20u 0 20.002u {vdd} 20.5u {vdd} 20.502u 0)

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.save v(far) v(amp_out) v(in) v(cal) v(vth_hi) v(xdut.rst_i) v(vdd) v(xdut.vcm) i(vimon)
.include $ROOT/benches/include/trim_search.sp
.include $ROOT/benches/include/ccal_probe.sp
.control
set num_threads=1
* ---- transient tolerances: the pedestal is some 0.6 fC on `in` ----
* reltol 1e-4, abstol 1e-14 A, vntol 1e-7 V, chgtol 1e-17 C (0.01 fC), set after a
* `reset` (which rebuilds the circuit from the deck, at the trimmed code).
* At ngspice's defaults (chgtol 1e-14 C = 10 fC, reltol 1e-3) the time-step control does
* not resolve it on the extracted core: the case past vth_hi read -37 to +14 mV at ff_hot
* with the maximum step and the tolerances alone (doc/failures.md F31).
* ---- one transient, paused at 6.9 us ----
* The run up to 6.9 us gives the charge of the second case: Ccal from
* benches/include/ccal_probe.sp; Cf as the loop sees it (with whatever the layout adds)
* from the first case itself: where the 10 fC step of 5 us has settled, Cf = Ccal x
* 0.2 V / (the step of amp_out less the leakage ramp).  The elements' own names are not
* used, so this holds for the extracted core too.  The baseline is amp_out after the
* opening at 4 us (the same closed level and the same opening as reset 1's at 7.5 us).
* The run then resumes with Vcal's last value set for that charge: the second case starts
* from the very state that the charge was computed from.  (Until R12 a separate 6.9 us
* probe run gave the charge and the main run started again from 0: the same figures at tt,
* ff_hot and sample 10 now in 26-34 % less transient time, doc/review.md.)
* The maximum step, 20 ns, binds only where nothing moves: after each edge the
* tolerances hold the step at 0.1-5 ns for some 2.5 us (a 0.6 GHz ring of the follower
* and cable, resolved to 0.1 uV); the windows of measure/reset.py hold at least 9 points
* at 20 ns.
reset
option reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17
* marks for measure/reset.py: the transient's operating point comes after the first; the
* second stands where the run resumes with the second case's step set
echo "reset_probe_tran"
stop when time > 6.9u
tran 0.5n 31u 0 20n
meas tran pre_closed find v(amp_out) at=3.9u
meas tran pre_vth find v(vth_hi) at=3.9u
meas tran pre_a0 find v(amp_out) at=4.95u
meas tran pre_a1 find v(amp_out) at=6.9u
meas tran pre_in0 find v(in) at=4.95u
meas tran pre_in1 find v(in) at=6.9u
meas tran pre_c0 find v(cal) at=4.95u
meas tran pre_c1 find v(cal) at=6.9u
let pre_q = ccal*((pre_in1 - pre_c1) - (pre_in0 - pre_c0))
let cf = pre_q / (pre_a1 - pre_a0)
* less the leakage ramp over the 1.95 us (10 pA / Cf, a 0.2 % correction)
let cf = pre_q / (pre_a1 - pre_a0 - 10e-12*1.95e-6/cf)
let cf_ff = cf*1e15
echo "reset_cf_ff = $&cf_ff"
* amp_out after the opening, less the leakage ramp over the 0.95 us to 4.95 us
let base = pre_a0 - 10e-12*0.95e-6/cf
* leakage ramp of amp_out from the opening of reset 1 (7.5 us) to the step (18 us)
let ramp = 10e-12*10.5e-6/cf
let qhi = cf*(pre_vth + 15e-3 - base - ramp)
let drop = qhi/ccal
let qhi_fc = qhi*1e15
let base_mv = 1e3*base
echo "reset_base_mv = $&base_mv"
echo "reset_hi_q_fc = $&qhi_fc"
* Vcal's corners as the netlist has them; the last value drops from the one before by that
let pw = @vcal[pwl]
let npw = length(pw)
let pw[npw-1] = pw[npw-3] - drop
* `delete all` takes the stop away (and the save list: the paused run keeps its vectors)
delete all
alter @vcal[pwl] = pw
echo "reset_main_tran"
resume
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
meas tran t_close_hi when v(xdut.rst_i)=half rise=1 from=19u
meas tran t_open_hi when v(xdut.rst_i)=half fall=1 from=20.2u
let tb0 = t_close_hi - 200e-9
let tb1 = t_close_hi - 10e-9
meas tran amp_hi avg v(amp_out) from=$&tb0 to=$&tb1
meas tran vth_hi_v avg v(vth_hi) from=$&tb0 to=$&tb1
echo "t_close = $&t_close" > reset_info.txt
echo "t_open = $&t_open" >> reset_info.txt
echo "t_close_hi = $&t_close_hi" >> reset_info.txt
echo "t_open_hi = $&t_open_hi" >> reset_info.txt
echo "amp_hi_v = $&amp_hi" >> reset_info.txt
echo "vth_hi_v = $&vth_hi_v" >> reset_info.txt
set wr_singlescale
set wr_vecnames
let v_out = v(far)
wrdata reset.txt v_out
.endc
.end
