# alfchargepreamp — datasheet

One channel of a charge-sensitive preamplifier for point-contact germanium detectors, in
SKY130 (sky130A, 1.8 V devices). It integrates the charge of a 1 pF detector with 10 pA of
leakage on a MIM feedback capacitor, drives 1 m of 50 Ω cable through a source follower,
and reaches an equivalent noise charge of at most 80 electrons rms behind a 1 µs CR-RC
shaper (each ENC figure here is an estimate from ngspice's `.noise`). Every bias current
of the channel scales from one trimmable master bias: a regulated V-to-I converter forces
the 0.50 V reference across a res_high_po resistor, and a 5-bit binary-weighted trim word
at pins brings the current back to 10 µA across process, supply and temperature. Two
window comparators and a reset controller (SystemVerilog) reset the feedback capacitor
through a transmission gate with dummies and a 1 MΩ series resistor.

The IP reads **negative charge** (electrons, as from an n+ point contact): a charge Q at
`in` moves `amp_out` and `out` **up** by about |Q|/C_f, from a low baseline.

Sources of the figures. Each figure below names its run and says whether it comes from
the **model** (model/csa_model.py, parameters fitted from block simulations), the
**schematic** (ngspice on the blocks' SPICE files) or the **extracted** layout (csa_core,
the drawn core, as Magic extracts it with its capacitance; the other blocks schematic).

## Blocks

| block | what it is |
|---|---|
| csa_core (drawn) | PMOS-input folded cascode (pfet_01v8 pair, n-well at its source, common-centroid) and an nfet common-source second stage with Miller compensation; C_f 48.1 fF drawn (about 53 fF with what the layout adds) and C_cal 50 fF, cap_mim_m3_1, side by side; the reset switch: nfet/pfet transmission gate, half-size dummies, 1 MΩ res_high_po toward amp_out |
| source_follower | pfet_01v8_lvt follower, n-well at its source, 1 mA from a filtered PMOS source; output resistance near the cable's 50 Ω |
| master_bias | regulated V-to-I (pfet_01v8_lvt OTA, res_high_po R_ref), start-up, 5-bit trimmed cascoded mirror, filtered vcm (0.28 V), bias-valid condition and the power-up timer `byp` that holds every filter bypass of the IP closed until the bias is valid |
| window_comparator (x2) | continuous-time, pfet_01v8_lvt pair folded into cascoded nfet sinks, 6-18 mV of hysteresis with mismatch |
| reset_ctrl (RTL) | level-sensitive controller: 2-flop synchronisers, one pulse of 10 clocks (500 ns at 20 MHz), a hold-off of 20 clocks; the switch held closed while rst_n is low or bias_invalid high, and one pulse after both end |

## Pins

| pin | direction | level | note |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | one supply for the whole IP |
| vss | supply | 0 V | one ground (the substrate) |
| in | input | DC 0.28 V (vcm) | detector: 1 pF, leakage drawn out of the pin; keep short |
| cal | input | any DC level from 0.5 to 1.7 V | calibration through C_cal: a falling step ΔV injects read charge Q = C_cal·|ΔV| (50 fF: 20 mV a fC); drive from 50 Ω |
| out | output | baseline about 0.6 to 0.95 V (it follows the corner), up to +0.4 V more at full scale | into 1 m of 50 Ω cable (100 pF) and a 1 MΩ ∥ 15 pF receiver |
| amp_out | output | baseline 0.28 V, full scale about 0.72 V | test point; leave open in use |
| vref | input | 0.50 V | reference of the master bias, gates only; the benches drive it from 1 kΩ |
| imon | output | sources I_ref·(16 + code)/32, 10 µA when trimmed | master-current monitor; hold at 0.9 V through an ammeter for the trim, or tie to a 0.9 V node |
| t4..t0 | input | CMOS, 0 or vdd | trim word, code = Σ t_i·2^i, 0 to 31, nominal 16; gates only; a write closes the filter bypasses for about 5 µs |
| vth_hi | input | 0.78 V | `above` threshold: over a full-scale 20 fC event from the post-reset baseline at the low-C_f corner; from 10 kΩ or less |
| vth_lo | input | 0.22 V | `below` threshold: under the lowest post-reset baseline less pedestal and hysteresis |
| above, below | output | CMOS (sky130_fd_sc_hd buffers) | amp_out past vth_hi; amp_out under vth_lo |
| rst | input | CMOS, high = switch closed | from reset_ctrl's rst_pulse; drives the switch through kit inverters and a buffer |
| bias_invalid | output | CMOS (sky130_fd_sc_hd buffer) | high while the bias is not valid (master_bias's byp); to reset_ctrl's bias_invalid |

reset_ctrl (rtl/reset_ctrl.sv), the digital side: `clk` 20 MHz (the pulse and hold-off
are counted in its clocks), `rst_n` active low, asynchronous (switch closed while low),
`bias_invalid` from the IP, asynchronous (switch closed while high),
`req` host reset request (a level, active high), `above` and `below` from the IP; outputs
`rst_pulse` (to `rst`) and `inhibit` (high during the pulse and the hold-off).

## Operating range

- Supply 1.62 to 1.98 V; temperature -40 to 85 °C, the range of the kit's models. The kit's
  models do not cover cryostat temperatures; the trim range is the margin for them (the
  trim reaches 10 µA from an untrimmed current between about -31 % and +95 % of target,
  against -10.5 % to +15.5 % at the three corners).
- Detector 1 pF with 10 pA of leakage (the benches' model); charge 0 to 20 fC a event for
  the linear range (INL at most 1 %), more up to the swing, from the baseline that a reset
  leaves. Between resets the leakage and every event read raise that baseline, and an
  event that takes `amp_out` past `vth_hi` is reset, not read: the largest charge read is
  about C_f·(`vth_hi` − the baseline at the event) (Power-up and reset, item 6).
- Corners signed off: tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, passives high),
  ff_hot (ff, 1.98 V, 85 °C, passives low); mismatch with fixed seeds where matching
  matters. Five crossings of the ranges are run outside CI (below).

## Power-up and reset

The reset switch is closed while `rst_n` is low **or** while the bias is not valid
(`bias_invalid`, master_bias's `byp` through a kit buffer), and opens one full pulse
(500 ns) after the later of the two ends. The bias is not valid while the supply is under
1.575 V, the master current is more than about 10 % short of its regulated value, or a
trim pin has just changed, and for about 4.7 µs after all three are clear; every filter
bypass of the IP is closed meanwhile.

1. Ramp the supply. The host may hold `rst_n` low or release it at any time: while the
   bias is not valid the controller keeps the switch closed whatever `rst_n` does.
2. Trim (procedure below) at any time; each write closes the bypasses and holds the reset
   again until about 4.7 µs after it.
3. The channel is ready one pulse and one hold-off after `bias_invalid` falls (or after
   `rst_n` rises, if later): 1.5 µs. In the function bench (5 µs ramp, `rst_n` released
   as the supply is up) `bias_invalid` falls at 11.12 / 12.90 / 10.12 µs and the switch
   opens 0.559 / 0.580 / 0.555 µs after it at tt / ss_cold / ff_hot (the CI run of commit 935880c).
4. A trim write or a supply drop under 1.575 V with the reset open holds the reset again
   until the bias is valid; the bench's one-LSB write and 50 µs drop-out give 0 errors and
   bring amp_out back within 0.184 / 0.026 / 0.046 and 0.151 / 0.007 / 0.065 mV of its baseline (rows
   `bias_hold_*`, limit 5 mV; same run).
5. `bias_invalid` is a pin: a host can read it as "channel not ready".
6. Between resets. The 0-20 fC range holds from the baseline that a reset leaves. With the
   switch open the leakage has no DC path: it raises `amp_out` by 10 pA/C_f, 0.188 / 0.165 /
   0.217 mV/µs at tt / ss_cold / ff_hot (C_f 53.1 / 60.7 / 46.2 fF as the reset bench reads
   it), and each event read adds its own step. An event that takes `amp_out` past `vth_hi`
   sets `above`, and the controller closes the switch before a 1 µs shaper peaks (the
   function bench allows 0.5 µs): that event is lost. From the post-reset baseline a 20 fC
   event peaks 96 / 155 / 28 mV under `vth_hi` (row `fullscale_kept`, 72.7 / 132.0 / 3.7 mV,
   is read on a baseline 23.3 / 22.6 / 24.4 mV higher: a 1 fC event and 19 µs of leakage
   after the power-up reset), so with the leakage alone a full-scale event is read only
   within about 510 / 940 / 130 µs of a reset. A host that must read full-scale events at
   any time requests a reset through `req` after each event it reads and at least every
   100 µs; each reset costs 1.5 µs (pulse and hold-off, `inhibit` high), 1.5 % at that
   interval. (CI run of commit 935880c: the reset and function benches; the function
   bench's requested resets give 0 errors at every corner.)

## Trim procedure

The master current is I = I_ref·(16 + code)/32 with I_ref = vref/R_ref (10 µA nominal),
so one code step is 1/32 of the current at code 16 (about 3.1 % of target at tt, 2.6-3.5 %
over the corners as I_ref moves), and codes 0 to 31 span 0.51 to 1.45 times the current at
code 16.

1. Power up as above, vref at 0.50 V, imon held at 0.9 V through an ammeter.
2. Set code 16 (t4 = 1, t3..t0 = 0) and measure I_16 on imon.
3. Compute code = 16 + round((10 µA - I_16) / (I_16/32)), limited to 0..31.
4. Set that code and measure imon again. If it is more than half a step from 10 µA, try the
   neighbouring code on that side and keep the nearer.
5. The reset opens by itself about 4.7 µs and one pulse after the last write.

The procedure, computed from the trim bench's sweep of all 32 codes in the CI run of commit 935880c
(doc/datasheet_plots.py prints it), against the code that the benches' own search picked:

| corner | I_16 | step 3 gives | step 4 keeps | the benches' search | current at that code |
|---|---|---|---|---|---|
| tt | 10.09 µA | 16 | 16 | 16 | 10.09 µA |
| ss_cold | 8.949 µA | 20 | 20 | 20 | 10.03 µA |
| ff_hot | 11.55 µA | 12 | 12 | 12 | 10.16 µA |

The step is 3.0-3.1 % of target at tt, 2.6-2.8 % at ss_cold and 3.4-3.5 % at ff_hot;
codes 0 to 31 span 0.51 to 1.45 times I_16 at each of the three (same run). The row
`bias_trim` reads 1.013, 0.369 and 1.716 % after trim and `bias_trim_mismatch` at most
2.372 % over 30 samples (limit 5 %); before trim (code 16) the error is 0.942, -10.51
and +15.51 %.

The benches trim each circuit on its own by a successive approximation on imon by `.op`
runs (benches/include/trim_search.sp), which finds the same codes; the row `bias_trim`
judges the code it picks against every branch output, at both ends of their compliance.

![imon against trim code](imon_code.png)

## Performance

<!-- table begin: generated by doc/datasheet_table.py; do not edit by hand -->
Figures of CI run of commit 935880c (.ci/run on a clean clone, 2026-12-24, 8 cores, 949 s), as signoff printed them (spec/values.csv). ENC figures
are estimates from .noise. The last column is the netlist word that signoff
wrote beside each figure ("configured": a command bench's figure taken as
printed); which netlist each block was is said beside the table. An empty
cell: no figure at that corner; a row of a command bench with no corner (logic, flow) stands in the tt column.

| row | limit | unit | tt | ss_cold | ff_hot | mismatch samples: range (worst) | netlist (signoff) |
|---|---|---|---|---|---|---|---|
| enc | at most 80 | e rms | 42 | 38.15 | 46.7 |  | schematic |
| enc_stretch (stretch) | at most 40 | e rms | 42 |  |  |  | schematic |
| charge_gain | 15 to 20 | mV/fC | 17.3 | 15.38 | 19.61 |  | schematic |
| inl | at most 1 | % | 0.1118 | 0.0717 | 0.1593 |  | schematic |
| output_swing | at least 0.4 | V | 0.5587 | 0.4941 | 0.5956 |  | schematic |
| rise_time | at most 100 | ns | 43.65 | 44.47 | 43.34 |  | schematic |
| reset_settle | at most 2 | us | 0.02033 | 0.00909 | 0.0266 |  | schematic |
| reset_pedestal | at most 20 | mV | 12.17 | 6.042 | 17.37 |  | schematic |
| bias_trim | at most 5 | % | 1.013 | 0.369 | 1.716 |  | schematic |
| bias_trim_mismatch | at most 5 | % |  |  |  | 0.517 to 2.372 (30; worst 2.372 at ss_cold sample 2) | schematic |
| bias_untrimmed (stretch) | reported | % | 0.942 | -10.51 | 15.51 |  | schematic |
| power | at most 8 | mW | 5.197 |  |  |  | schematic |
| function_typical | at most 0 | errors | 0 |  |  |  | schematic |
| function | at most 0 | errors | 0 | 0 | 0 |  | schematic |
| csa_stability | at least 45 | deg | 66.94 | 67.89 | 66.65 |  | schematic |
| csa_reset_stability | at least 45 | deg | 57.09 | 60.82 | 52.63 |  | schematic |
| bias_stability | at least 45 | deg | 70.47 | 67.84 | 72.15 |  | schematic |
| startup | at most 20 | us | 2.563 | 4.407 | 0.857 |  | schematic |
| model_agreement | at most 15 | % | 0.2692 | 0.1757 | 0.4104 |  | schematic |
| logic_bench | at most 0 | failures | 0 |  |  |  | configured |
| logic_reset | at most 0 | outputs | 0 |  |  |  | configured |
| flow_setup | at least 0 | ns | 4.382 |  |  |  | configured |
| flow_hold | at least 0 | ns | 0.1856 |  |  |  | configured |
| flow_route | at most 0 | violations | 0 |  |  |  | configured |
| fullscale_kept | at least 0 | mV | 72.71 | 132 | 3.736 |  | schematic |
| bias_hold_powerup | at least 0.5 | us | 0.5595 | 0.58 | 0.5553 |  | schematic |
| bias_hold_trim | at most 0 | errors | 0 | 0 | 0 |  | schematic |
| bias_hold_trim_return | at most 5 | mV | 0.1838 | 0.02555 | 0.04606 |  | schematic |
| bias_hold_dropout | at most 0 | errors | 0 | 0 | 0 |  | schematic |
| bias_hold_dropout_return | at most 5 | mV | 0.1513 | 0.007442 | 0.06534 |  | schematic |
| cmp_above_kept | -14 to 20 | mV |  |  |  | 1.048 to 12.16 (30; worst 12.16 at ss_cold sample 6) | schematic |
| cmp_below_release | at most 10 | mV |  |  |  | 0.1085 to 9.311 (30; worst 9.311 at ss_cold sample 10) | schematic |
| cmp_below_catch | at least -20 | mV |  |  |  | -10.98 to 1.361 (30; worst -10.98 at ss_cold sample 5) | schematic |
| cmp_hi_hysteresis | 1 to 30 | mV |  |  |  | 6.005 to 17.74 (30; worst 6.005 at ff_hot sample 7) | schematic |
| cmp_lo_hysteresis | 1 to 30 | mV |  |  |  | 5.735 to 11.09 (30; worst 5.735 at ss_cold sample 9) | schematic |
| csa_step_stability | at least 45 | deg | 68.39 | 70.27 | 67.3 |  | schematic |
| powerup_vcm | at most 1 | mV | 0.1035 | 0.02852 | 0.2551 |  | schematic |
| powerup_tail | at most 1 | % | 0.05565 | 0.02866 | 0.2448 |  | schematic |
| powerup_follower | at most 1 | % | 0.08222 | 0.08528 | 0.3166 |  | schematic |
| powerup_amp_out_low | at least 0.22 | V | 0.2797 | 0.28 | 0.2795 |  | schematic |
| powerup_amp_out_high | at most 0.78 | V | 0.2797 | 0.2801 | 0.2798 |  | schematic |
| powerup_trim_close | at most 1 | us | 0.1022 | 0.1523 | 0.0857 |  | schematic |
<!-- table end -->

What each figure was simulated on, in the CI run of commit 935880c: csa_core is its extracted layout
(Magic, capacitance, each transistor's fingers merged back into one device) in every
bench that holds it, the enc and rise_time rows included; the kit cells of the top
(sky130_fd_sc_hd inv_1 and buf_1: the reset switch's drive and the pin buffers) are the
kit's layout as Magic extracts it, with junction areas and wiring; master_bias,
source_follower and the comparators are schematics (each bench's cells.spice names csa_core
"extracted by the project" and the kit cells "extracted by Magic"); signoff wrote "schematic" beside every simulated figure of
that run. The three loop margins `csa_stability`, `csa_reset_stability` and
`bias_stability` are read on loop copies of the schematics
(benches/include/stability_loop.sp); `csa_step_stability` is read on the extracted core
from the overshoot of a 2 fC step at resolving tolerances (doc/review.md, R10). In that run
signoff notes no transient fallback. `logic_*` are the RTL in Icarus, `flow_*` the routed controller (sky130_fd_sc_hd,
stock OpenROAD flow, its own slow and fast corners with a 5 % derate). The stretch goal
`enc_stretch` (40 e rms at tt) is missed (listed; an estimate from .noise). Verdicts of
that run: SIGNOFF OPEN alfchargepreamp; SIGNOFF PASS csa_core.

The curves below are from the same run (doc/datasheet_plots.py, `make datasheet-plots`):
the linearity bench's far-end step against the charge through Ccal, with its residual
from the 2-20 fC line, and the rise bench's far-end pulse for 2 and 20 fC.

![output against charge and INL](gain_inl.png)

![output pulse into the cable](output_pulse.png)

## Noise against detector capacitance and peaking time

The model (model/csa_model.py) takes its parameters from block simulations at each
corner (the model bench: the extracted csa_core alone, and the schematic follower into
the cable): the amplifier's series noise e_w² + A_f/f referred through C_t, its own input
current i_aw² + (2πf)²(q_aw² + B_a/f) (the tail filter's resistors through the pair's
C_gs, and noise charge on its capacitances at `in`; separated from e_n by a second
detector capacitance in the same core run), the detector's 2qI_L, and a CR-RC shaper. At
the specification's point (1 pF, 1 µs) it agrees with the transistors' .noise ENC
within 0.27 / 0.18 / 0.41 % at tt / ss_cold / ff_hot (row `model_agreement`, limit
15 %; the model bench in `make model-records` on commit caa6a84; the table above is an
older run, with the series-only form). Its record
(doc/model_records.md, `make model-records` on commit caa6a84) sets it beside the
extracted core's .noise from 0.5 to 10 pF and 0.25 to 10 µs: every point within -0.4 to
+2.5 %. The curves are the model's, the points the transistors'; every ENC here is an
estimate from .noise.

| ENC [e rms], transistors (model) | 0.5 pF | 1 pF | 2 pF | 5 pF | 10 pF |
|---|---|---|---|---|---|
| tt, 1 µs | 34.7 (34.7) | 41.9 (41.8) | 58.6 (58.4) | 113.1 (113.8) | 205.1 (209.9) |
| ss_cold, 1 µs | 32.2 (32.3) | 38.1 (38.0) | 51.6 (51.5) | 96.9 (97.5) | 174.4 (178.1) |
| ff_hot, 1 µs | 37.7 (37.6) | 46.2 (46.0) | 65.5 (65.3) | 128.1 (129.1) | 233.2 (239.1) |

(The extracted csa_core alone in the model bench's core deck; the whole IP in the enc
bench reads 0.1-0.5 e more.) At 1 pF the lowest ENC lies between 1 and 4 µs of peaking
time (41.9 and 44.9 e at tt); at 0.25 µs it is 63.9 e, at 10 µs 60.6 e.

![ENC against C_det and peaking time](enc_model.png)

INL over 0-20 fC from the model's fitted DC transfers: at most 0.083 % (tt), 0.052 %
(ss_cold), 0.115 % (ff_hot) of the 20 fC output over 2-20 fC; the linearity bench on the
transistors reads 0.112, 0.072 and 0.160 % (the CI run of commit 55d45b0).

## Power by block

Idle supply current and power of each block at the trimmed code, one `.op` of the whole
IP with a 0 V ammeter in each block's supply (doc/power_blocks.md, `make power-blocks`
on commit 55d45b0; csa_core extracted, the other blocks schematic):

| block | tt | ss_cold | ff_hot |
|---|---|---|---|
| csa_core | 1703.8 µA, 3.067 mW | 1679.5 µA, 2.721 mW | 1725.2 µA, 3.416 mW |
| source_follower | 1027.7 µA, 1.850 mW | 960.8 µA, 1.557 mW | 1082.9 µA, 2.144 mW |
| master_bias | 92.2 µA, 0.166 mW | 89.2 µA, 0.144 mW | 96.4 µA, 0.191 mW |
| window_comparator x2 | 63.5 µA, 0.114 mW | 61.2 µA, 0.099 mW | 65.4 µA, 0.129 mW |
| kit cells (5) | under 0.1 µA | under 0.1 µA | under 0.1 µA |
| whole IP | 5.197 mW | 4.521 mW | 5.880 mW |

The row `power` (limit 8 mW, at tt) reads 5.199 mW on the settled transient of
benches/power.sp (the CI run of commit 55d45b0).

## Crossings

The five crossings of the specification's ranges, each block's shortest bench once,
outside CI (`make crossings`, crossings/crossings.toml): ss/-40 °C/1.62 V passives low,
ff/85 °C/1.62 V low, ff/85 °C/1.98 V high, ss/85 °C/1.62 V high and ff/-40 °C/1.98 V
low. The record is doc/crossings.md (the run of commit 6d72ba9, extracted core, every
row at every crossing). The charge gain reads 20.224 mV/fC at ss/-40 °C/1.62 V low,
20.077 at ff/-40 °C/1.98 V low and 14.904 at ff/85 °C/1.98 V high, outside the 15-20
mV/fC window (15.083 and 19.585 inside): the MIM's own spread (+15.8 %/-14.3 %, a ratio of
1.35) is wider than the window (1.33), so no fixed C_f holds at every crossing (listed in
signoff/pending; a gain trim is the later work below). At ff/-40 °C/1.98 V low some
operating points still fall back to ngspice's pseudo-transient, and enc, startup, the loop
step and the loop margins give no figure there (listed). Elsewhere at the crossings: ENC
at most 54.5 e rms (an estimate from .noise), INL at most 0.156 %, swing at least 0.482 V,
rise time at most 45.5 ns, reset pedestal at most 8.8 mV at the four other crossings
(kit cells from their plain netlists), trim error at most 0.84 %,
function 0 errors with the bias hold's rows met at all five.
With the kit cells extracted, the reset pedestal at ff/-40 °C/1.98 V low fails the 20 mV
limit (doc/failures.md F52; there the reset bench of 911884e gives no figure, its
operating point falling back to the pseudo-transient); that crossing lies outside the
signed-off corners, and it stays listed.

## Layout

csa_core, the drawn core (layout/csa_core.tcl, built by Magic from the kit's device
generators; `make layout`, `make layout-png`): 91 266 µm² in signoff's report
(the CI run of commit 55d45b0), common-centroid input pair with end dummies and its guard ring,
matched sinks and mirror, C_f and C_cal side by side with their top plates on `in`, the
reset switch and its dummies beside them, folded filter resistors, the MOS capacitor and
the Miller MIM. DRC 0 in KLayout's and Magic's decks, LVS match, capacitance extraction
(signoff run signoff/csa_core.toml in that run).

![csa_core layout](csa_core_layout.png)

The reset controller through the kit's stock OpenROAD flow (sky130hd), flow/run.sh:

![reset_ctrl routed](reset_ctrl_layout.png)

## Later work

- A gain trim (a switched MIM on the amp_out side of C_f, where no junction touches `in`):
  the MIM's own spread (+15.8 %/-14.3 %, a ratio of 1.35) is wider than the charge-gain
  window (1.33), so a fixed C_f misses it at some crossings (below).
- A switched-capacitor waveform sampler behind the preamplifier.
