* reset_ctrl_cosim_check -- reset controller in ngspice d_cosim (Icarus)
*
* Needs: make -f rtl/Makefile (from the project root). Run from any folder:
*   ngspice -b tests/cases/reset_ctrl_cosim_check.sp
* Checks, for PULSE_CYCLES=10, HOLDOFF_CYCLES=20 at 20 MHz:
*   rst_pulse width after a request       500 ns (10 clocks)
*   held 'above' fires again after the hold-off, period 1.55 us (31 clocks),
*   one clock after inhibit falls
*   rst_pulse and inhibit high from 5 ns on, while rst_n is low
*   power-on pulse ends on the 12th clock edge after rst_n rises
*   bias_invalid high closes the switch at once (under 5 ns) and holds it until
*   the 12th clock edge after it falls (575 ns after a fall 24 ns before an edge)
* Exit status 0 = pass, 1 = fail.

.param vdd=1.8
.include ../../benches/include/reset_ctrl_dig.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* 20 MHz clock, rising edges at 25 ns + k*50 ns, through a 50 Ohm line source.
vclk clk_s 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clk_s clk 50

* Slow controls through 1 kOhm, edges mid-way between clock edges.
* rst_n released at 300 ns; req 200 ns at 2.5 us; below 200 ns at 4.5 us;
* above held high from 6.5 us to 9.5 us (two pulses); bias_invalid high from
* 10.2 us to 10.6 us, the controller idle.
vrst rst_s 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_s rst_n 1k
vreq req_s 0 pwl(0 0 2.5u 0 2.501u {vdd} 2.7u {vdd} 2.701u 0)
rreq req_s req 1k
vbel bel_s 0 pwl(0 0 4.5u 0 4.501u {vdd} 4.7u {vdd} 4.701u 0)
rbel bel_s below 1k
vabv abv_s 0 pwl(0 0 6.5u 0 6.501u {vdd} 9.5u {vdd} 9.501u 0)
rabv abv_s above 1k
vbv bv_s 0 pwl(0 0 10.2u 0 10.201u {vdd} 10.6u {vdd} 10.601u 0)
rbv bv_s bias_invalid 1k

xrc clk rst_n bias_invalid above below req rst_pulse inhibit vdd vss reset_ctrl_dig

* Switch-gate class loads on the outputs.
crp rst_pulse 0 10f
cin inhibit 0 10f

.control
set num_threads=1
tran 0.5n 12.5u
* Power-on: rst_pulse high until the 12th clock edge after rst_n rises.
meas tran t_por_end when v(rst_pulse)=0.9 fall=1
* While rst_n is low, and up to the power-on pulse end: switch closed, inhibit.
meas tran vmin_pulse_por min v(rst_pulse) from=5n to=870n
meas tran vmin_inh_por min v(inhibit) from=5n to=1.87u
* Request pulse width (req at 2.5 us) and the below pulse width.
meas tran pw_req trig v(rst_pulse) val=0.9 rise=1 td=2u targ v(rst_pulse) val=0.9 fall=1 td=2u
meas tran pw_below trig v(rst_pulse) val=0.9 rise=1 td=4u targ v(rst_pulse) val=0.9 fall=1 td=4u
* Held above: first pulse, inhibit release, second pulse.
meas tran t_abv1 when v(rst_pulse)=0.9 rise=1 td=6u
meas tran t_inh_fall when v(inhibit)=0.9 fall=1 td=7u
meas tran t_abv2 when v(rst_pulse)=0.9 rise=2 td=6u
meas tran pw_abv2 trig v(rst_pulse) val=0.9 rise=2 td=6u targ v(rst_pulse) val=0.9 fall=2 td=6u
* No X: outputs never rest at the vdd/2 undefined level after reset.
meas tran vmin_inh_on min v(inhibit) from=2.7u to=4.0u
* The bias hold: the switch closes when bias_invalid rises, opens one pulse after its fall.
meas tran t_bv_close when v(rst_pulse)=0.9 rise=1 td=10u
meas tran t_bv_open when v(rst_pulse)=0.9 fall=1 td=10.3u
meas tran vmin_pulse_bv min v(rst_pulse) from=10.21u to=11.1u
let refire = t_abv2 - t_abv1
let gap = t_abv2 - t_inh_fall
let por = t_por_end - 300n
let bv_close = t_bv_close - 10.2005u
let bv_hold = t_bv_open - 10.6005u
echo "RESULT por_pulse_end_after_rst_n = $&por s (expect 575n..600n)"
echo "RESULT pw_req = $&pw_req s (expect 500n)"
echo "RESULT pw_below = $&pw_below s (expect 500n)"
echo "RESULT pw_above_refire = $&pw_abv2 s (expect 500n)"
echo "RESULT refire_period = $&refire s (expect 1.55u)"
echo "RESULT refire_after_inhibit_fall = $&gap s (expect 50n)"
echo "RESULT bias_close_after_rise = $&bv_close s (expect 1n..5n)"
echo "RESULT bias_open_after_fall = $&bv_hold s (expect 570n..580n)"
let ok = 1
if abs(pw_req - 500n) > 1n
  let ok = 0
end
if abs(pw_below - 500n) > 1n
  let ok = 0
end
if abs(pw_abv2 - 500n) > 1n
  let ok = 0
end
if abs(refire - 1.55u) > 1n
  let ok = 0
end
if abs(gap - 50n) > 1n
  let ok = 0
end
if por < 575n
  let ok = 0
end
if por > 600n
  let ok = 0
end
if vmin_pulse_por < 1.7
  let ok = 0
end
if vmin_inh_por < 1.7
  let ok = 0
end
if vmin_inh_on < 1.7
  let ok = 0
end
if bv_close > 5n
  let ok = 0
end
if bv_close < 0
  let ok = 0
end
if abs(bv_hold - 575n) > 5n
  let ok = 0
end
if vmin_pulse_bv < 1.7
  let ok = 0
end
if ok = 1
  echo "PASS reset_ctrl_cosim_check"
  quit 0
else
  echo "FAIL reset_ctrl_cosim_check"
  quit 1
end
.endc
.end
