function: the whole IP with the reset controller in the loop (d_cosim, Icarus)
* The whole circuit at one corner: every analog block as transistors (ip/), the kit's
* standard cells on rst/rst_b and the comparator outputs, and rtl/reset_ctrl.sv compiled
* by `make rtl` and run through d_cosim.  measure/function.py reads the schedule below
* (the lines that start with '*@') and the saved waveforms, and prints `errors`.
*
* Schedule (times in us; q in fC of read charge, negative = positive charge; the window
* is the harness's vth_lo and vth_hi; ramp = 10 pA / 53.3 fF, the leakage slope of amp_out):
*@ window lo=0.22 hi=0.78
*@ powerup release=10 ramp=0.188
*@ step t=22 q=1 src=cal reset=no
*@ step t=26 q=20 src=det reset=no
*@ req t=31
*@ step t=35 q=5 src=cal reset=no
*@ step t=37 q=5 src=cal reset=no
*@ step t=39 q=5 src=cal reset=no
*@ step t=41 q=5 src=cal reset=no
*@ step t=43 q=5 src=cal reset=no
*@ step t=45 q=5 src=cal reset=yes
*@ req t=50
*@ holdoff t=50.9 q=30 src=cal
*@ step t=56 q=-5 src=cal reset=yes
*@ end t=60
* - power-up: vdd ramps 0 to {vdd} in 5 us, rst_n is released at 10 us; the switch is
*   held closed until then and opens after one pulse; amp_out must then drift < 1 mV in
*   10 us beyond the leakage ramp (DR6).
* - 1 fC step that must not reset; a single 20 fC detector-charge step from baseline that
*   must not reset (vth_hi = 0.78 V lies above full scale; ff_hot is the low-Cf corner).
* - an external request; a staircase of 5 fC steps that crosses vth_hi at its sixth step;
*   a request followed by a 30 fC step inside the hold-off, which must fire again at the
*   hold-off's end (DR7); a positive-charge step that crosses vth_lo.
* Sources: calibration steps from 50 ohm with 5 ns edges (Q = 50 fF x |dV|, falling =
* read charge); detector charge as a 10 ns current pulse drawn out of `in` on top of the
* 10 pA leakage; clock 20 MHz from 50 ohm with 2 ns edges; rst_n and req from 1 kohm.
.param code=16
.include $ROOT/benches/include/harness.sp
.include $ROOT/benches/include/reset_ctrl_dig.spice

* supply: 0 to {vdd} in 5 us
Vdd vdd 0 pwl(0 0 5u {vdd})

* calibration source: 1.7 V, then falling steps of 0.02 V (1 fC), 6 x 0.1 V (5 fC),
* 0.6 V (30 fC) and a rising 0.1 V step (-5 fC)
Vcal calsrc 0 pwl(0 1.7
+ 22u 1.7    22.005u 1.68
+ 35u 1.68   35.005u 1.58
+ 37u 1.58   37.005u 1.48
+ 39u 1.48   39.005u 1.38
+ 41u 1.38   41.005u 1.28
+ 43u 1.28   43.005u 1.18
+ 45u 1.18   45.005u 1.08
+ 50.9u 1.08 50.905u 0.48
+ 56u 0.48   56.005u 0.58)

* detector: 1 pF in the harness; 10 pA leakage drawn out of `in`, and at 26 us a
* 20 fC read-charge pulse (2 uA for 10 ns, 2 ns edges)
Idet in 0 pwl(0 10p 26u 10p 26.002u 2.00001u 26.010u 2.00001u 26.012u 10p)

* controller: clock from 50 ohm, rst_n and req from 1 kohm
Vclk clks 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
Rclk clks clk 50
Cclk clk 0 5f
Vrstn rstns 0 pwl(0 0 10u 0 10.002u {vdd})
Rrstn rstns rst_n 1k
Vreq reqs 0 pwl(0 0 31u 0 31.002u {vdd} 31.2u {vdd} 31.202u 0
+ 50u 0 50.002u {vdd} 50.2u {vdd} 50.202u 0)
Rreq reqs req 1k
Xrc clk rst_n above below req rstsrc inhibit vdd 0 reset_ctrl_dig

.save v(amp_out) v(far) v(rst) v(inhibit) v(above) v(below) v(xdut.vcm) v(vdd)
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2n 60u 0 5n
wrdata function.txt v(rst) v(inhibit) v(amp_out) v(far) v(above) v(below)
.endc
.end
