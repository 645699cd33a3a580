function: the whole IP with the reset controller in the loop (d_cosim, Icarus)
* The whole circuit at one corner: every analog block as transistors (ip/), the kit's
* standard cells on rst/rst_b and the comparator outputs, and rtl/reset_ctrl.sv compiled
* by `make rtl` and run through d_cosim.  measure/function.py reads the schedule below
* (the lines that start with '*@') and the saved waveforms, and prints `errors`.
*
* Schedule (times in us; q in fC of read charge, negative = positive charge; the window
* is the harness's vth_lo and vth_hi (benches/include/thresholds.sp), which measure/function.py
* reads from the record, v(vth_lo) and v(vth_hi); ramp = 10 pA / 52.4 fF, about Cf as the loop sees it, the leakage slope of
* amp_out):
*@ powerup release=5 ramp=0.191
*@ step t=27 q=1 src=cal reset=no
*@ step t=31 q=20 src=det reset=no
*@ req t=36
*@ step t=40 q=4.5 src=cal reset=no
*@ step t=42 q=4.5 src=cal reset=no
*@ step t=44 q=4.5 src=cal reset=no
*@ step t=46 q=4.5 src=cal reset=no
*@ step t=48 q=4.5 src=cal reset=no
*@ step t=50 q=4.5 src=cal reset=yes
*@ req t=55
*@ holdoff t=55.9 q=30 src=cal
*@ step t=61 q=-5 src=cal reset=yes
*@ trim t=65
*@ dropout t=75 off=50 ramp=5
*@ end t=144
* - power-up: vdd ramps 0 to {vdd} in 5 us and rst_n is released as the supply is up
*   (5 us), before the bias is valid: the controller holds the switch closed while byp
*   (master_bias's bias-not-valid, through the top's kit buffer to its bias_invalid
*   input) is high, and opens it one full pulse after byp falls; byp_margin_us is that
*   margin (R9); amp_out must then drift < 1 mV in 10 us beyond the leakage ramp (DR6).
* - 1 fC step that must not reset; a single 20 fC detector-charge step from baseline that
*   must not reset (vth_hi lies above full scale; ff_hot is the low-Cf corner).
* - an external request; a staircase of 4.5 fC steps that crosses vth_hi at its sixth step;
*   a request followed by a 30 fC step inside the hold-off, which must fire again at the
*   hold-off's end (DR7); a positive-charge step that crosses vth_lo.
* - with the reset open, a one-LSB trim write (65 us: bit t0 turned over, as in
*   benches/powerup.sp) and a 50 us supply drop-out (75 us: vdd to 0 in 1 us, off for
*   50 us, back in 5 us): each closes the bypasses (byp high), the controller holds the
*   switch closed until one pulse after byp falls, and amp_out must be back within 5 mV
*   of its power-up baseline 2 us after that (rows bias_hold_*, R9).
* Sources: calibration steps from 50 ohm with 5 ns edges (Q = 50 fF x |dV|, falling =
* read charge); detector charge as a 10 ns current pulse drawn out of `in` on top of the
* 10 pA leakage; clock 20 MHz from 50 ohm with 2 ns edges; rst_n and req from 1 kohm.
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
.include $ROOT/benches/include/reset_ctrl_dig.spice

* supply: 0 to {vdd} in 5 us, the drop-out from 75 us; DC {vdd} serves the trim search's
* .op runs (in the copy, which holds it at DC: keep the waveform on this one line)
Vdd vdd 0 DC {vdd} pwl(0 0 5u {vdd} 75u {vdd} 76u 0 126u 0 131u {vdd})

* calibration source: 1.7 V, then falling steps of 0.02 V (1 fC), 6 x 0.09 V (4.5 fC),
* 0.6 V (30 fC) and a rising 0.1 V step (-5 fC).  The staircase step is sized for the
* crossing at the sixth step with room on both sides: amp_out moves 0.09 V x Ccal/Cf per
* step, 89 mV on the extracted core (Ccal 52.5 fF and Cf 53 fF with what the layout adds),
* so five steps leave it 0.06 V under vth_hi and six take it 0.03 V over, at every corner
* (the MIM corners move Ccal and Cf together)
Vcal calsrc 0 pwl(0 1.7
+ 27u 1.7    27.005u 1.68
+ 40u 1.68   40.005u 1.59
+ 42u 1.59   42.005u 1.50
+ 44u 1.50   44.005u 1.41
+ 46u 1.41   46.005u 1.32
+ 48u 1.32   48.005u 1.23
+ 50u 1.23   50.005u 1.14
+ 55.9u 1.14 55.905u 0.54
+ 61u 0.54   61.005u 0.64)

* detector: 1 pF in the harness; 10 pA leakage drawn out of `in`, and at 26 us a
* 20 fC read-charge pulse (2 uA for 10 ns, 2 ns edges)
Idet in 0 pwl(0 10p 31u 10p 31.002u 2.00001u 31.01u 2.00001u 31.012u 10p)

* trim write at 65 us: a current into t0 through the harness's 1 kohm (Rt0, from
* t0s = b0*vdd) turns the pin over, to (1-b0)*vdd, in 20 ns; none before, so none in the
* trim search's .op runs (benches/powerup.sp writes the same way)
Vtws tws 0 pwl(0 0 65u 0 65.02u 1)
Btw 0 t0 I = (v(vdd) - 2*v(t0s)) / 1k * v(tws)

* controller: clock from 50 ohm, rst_n and req from 1 kohm; its bias_invalid input is
* the top's pin of that name (the IP's kit buffer drives it)
Vclk clks 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
Rclk clks clk 50
Cclk clk 0 5f
Vrstn rstns 0 pwl(0 0 5u 0 5.002u {vdd})
Rrstn rstns rst_n 1k
Vreq reqs 0 pwl(0 0 36u 0 36.002u {vdd} 36.2u {vdd} 36.202u 0
+ 55u 0 55.002u {vdd} 55.2u {vdd} 55.202u 0)
Rreq reqs req 1k
Xrc clk rst_n bias_invalid above below req rstsrc inhibit vdd 0 reset_ctrl_dig

.save v(amp_out) v(far) v(rst) v(inhibit) v(above) v(below) v(xdut.vcm) v(vdd)
+ v(vth_hi) v(vth_lo) i(vimon) v(xdut.byp)
.options method=gear
.control
set num_threads=1
* The trim procedure first (benches/include/trim_search.sp, .op runs only), on this deck's
* own circuit: the Icarus image runs once per ngspice process, so any analysis before the
* transient would leave the controller dead.  measure/function_trim.py runs the search on
* a copy of this run's deck without the controller (same seed, same transistors: the same
* mismatch sample) and writes the code into trim_code.raw; measure/function.py checks the
* transient's imon against the copy's.  No analysis has run yet, so the reset is safe.
shell python3 $ROOT/measure/function_trim.py
load trim_code.raw
set tcode = "$&trimcode"
echo "trim_code = $tcode"
alterparam code = $tcode
reset
set wr_vecnames
set wr_singlescale
tran 2n 144u 0 5n
* byp's falls (byp_fall_us, byp_margin_us) and the holds are read by measure/function.py
wrdata function.txt v(rst) v(inhibit) v(amp_out) v(far) v(above) v(below) v(vth_hi) v(vth_lo) i(vimon) v(xdut.byp) v(vdd)
.endc
.end
