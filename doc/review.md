# Review table

The findings of the plan's design review (DR1-DR8), each with the run or test that shows
it closed, and its result at this landing. Figures are from the schematic (no layout is
drawn yet), from `signoff run signoff/alfchargepreamp.toml` of 2026-12-22 (signoff 1.6c,
three corners: tt, ss_cold, ff_hot) unless a row names another run; ENC figures are
estimates from .noise.

| finding | shown by | result at this landing |
|---|---|---|
| DR1 — reset resistor sized by the wrong time constant | `stability.csa_reset_pm_deg` at every corner (row `csa_reset_stability`); `reset` bench: `settle_us`, and `closed_pp_mv` (peak-to-peak of amp_out over the last 1.5 us of a closed reset kicked by a 10 fC step); planted fault `rs_wrong_time_constant` (R_s = 50 kohm) | R_s = 1 Mohm of res_high_po. Phase margin with the reset closed 54.5-61.4 deg, crossover about 20 MHz; settle 0 us at every corner; closed_pp_mv 0.0007-0.0009 mV (no ringing). With R_s at 50 kohm the margin reads -7.4 deg at tt (`signoff sim ... stability --corner tt` on a patched copy), and the `faults` check catches the fault: closed |
| DR2 — the noise bench had no valid operating point | `enc` bench: noiseless 10 Gohm from amp_out to `in`, diode at `temp=27`; the post prints the `.op` amp_out against the reset-closed baseline and the diode current, and no figure if they are off; tests of `measure/enc.py` that feed it a railed operating point, a railed baseline and a diode turned round (`tests/test_measure.py`, the `enc` tests) | amp_out op against baseline: 0.07 mV (tt), 0.10 mV (ss_cold), 8.5 mV (ff_hot), limit 50 mV; diode current -9.990 pA at every corner; the railed cases fail as they must: closed |
| DR3 — white-noise terms of the ENC budget ten times too small | `enc` bench prints its contributions by device group | at tt, 37.6 e in all (ss_cold 33.8, ff_hot 47.5), against 80: input pair 27.7 (about 70 % 1/f), folding sinks 11.2, detector leakage 10.7, sink degeneration 10.4, pfet load 10.3, bias filters 10.0, tail 6.7, local bias 5.0, master_bias 3.9, follower 1.5. The budget's pair and sink terms (12-15 and 10-14 e) hold; bias noise, absent from the budget, was 380 e before the filters (doc/failures.md F5): closed |
| DR4 — the chain does not fit 1.62 V at ss_cold | `make dcplan` (benches/dcplan.sp at ss_cold, recorded in doc/dcplan_ss_cold.txt); row `output_swing` at every corner | pair V_SG 1.124 V at ss_cold; every device of the signal stack saturated at the baseline and at full scale (amp_out 0.75 V), smallest margin V_DS - V_DSAT 0.067 V (degenerated sinks); output swing 0.488 V (ss_cold) to 0.641 V, limit 0.4 V: closed |
| DR5 — one comparator cell must work at both thresholds | `comparator` bench (both thresholds, trip error, delay, hysteresis, input range from `.op`), run by `signoff sim ... comparator --corner ss_cold`; `function` at every corner | the pfet_01v8_lvt pair is folded into cascoded nfet sinks, so it works at 0.22 V too: at ss_cold trip error 0.015 / 0.010 mV, hysteresis 9.4 / 8.0 mV, delay 161 / 142 ns (0.78 / 0.22 V), input range held across 0.20-0.80 V (`cmr_hi_v` 0.95 V; `signoff sim ... comparator --corner ss_cold`, this tree); function 0 errors at every corner: closed. Open point: with mismatch (10 samples at tt) the hysteresis ranged 0.3-17 mV, which no row bounds yet |
| DR6 — vcm takes milliseconds to settle after power-up | `startup` bench: `vcm_settle_us`; `function`: amp_out drift in the 10 us after the first opening, beyond the leakage ramp | vcm within 1 mV 4.3 us (tt), 5.8 us (ss_cold), 1.7 us (ff_hot) after vdd reaches 90 %; drift 0.15 / -0.13 / 0.76 mV (tt / ss_cold / ff_hot), limit 1 mV, with rst_n released 10 us after the supply is up. The same check found the tail-bias filter's drift (doc/failures.md F6): closed |
| DR7 — an edge-triggered controller can lock the channel out | `function` cases "step during a hold-off" and "power-up"; the logic bench | function: the hold-off case fires again at the hold-off's end, and the power-up case holds the switch closed until one pulse after release, at every corner (0 errors). The logic bench of reset_ctrl is not built yet (signoff/pending): open in the logic bench |
| DR8 — the bench models gave the wrong charge sign | tests of the measurement code with a swapped sign (`tests/test_measure.py`: `test_linearity_negative_sign_fails`, `test_rise_falling_step_fails`, `test_reset_without_read_charge_signal_fails`; `tests/test_measure_function.py::test_gain_factor_two_and_sign`); the gain bench's own check | a swapped sign fails in every test named; the gain bench prints no figure for a rising calibration step (`--at cal_dir=-1`, run while it was written); detector leakage drawn out of `in`, read charge from a falling step: closed |

## Draft rows (power-up)

| finding | shown by | result at this landing |
|---|---|---|
| R6 — a slow supply ramp leaves vcm frozen far from its tap; bypass timers that nothing clears; a trim change filtered with no bypass | `powerup` bench (benches/powerup.sp, whole IP through the harness, trimmed by benches/include/trim_search.sp), rows `powerup_vcm`, `powerup_tail`, `powerup_follower`, `powerup_amp_out_low`, `powerup_amp_out_high`, `powerup_trim_close` in CI on its default case (10 us ramp, 50 us off, 10 us ramp, one-LSB trim write); `make powerup` (doc/powerup.md): ramps of 1 us, 10 us, 100 us, 200 us and 1 ms at tt, ss_cold, ff_hot; the same deck on commit 5267ea3 (csa_amp's own bypass probed) | One timer in master_bias (master_bias_valid), held clear while the supply is under 3*vref (1.5 V), fb is more than ~5 % under vref, or a trim pin changes. CI case, schematic, three corners: vcm within 0.077 mV of vcmr, tail within 0.075 %, follower within 0.085 %, amp_out 0.2795-0.2800 V, bypass closed 0.016-0.034 us after the trim write and open again 3.6-4.6 us later. On 5267ea3 the same case at tt gives tail 12.2 %, follower 1.1 %, vcm 1.3 mV after the power-off, and the trim write never closes the bypass (the run is void). Ramps: 13 of 15 cases within 0.31 % (tail), 0.83 % (follower), 0.49 mV (vcm); 1 ms at ff_hot (the R6 case that sat at 0.144 V) now 0.15 % / 0.44 % / 0.47 mV, amp_out 0.2795-0.2800 V. Open: ss_cold with 200 us and 1 ms ramps, tail 2.06 % and 4.60 % (limit 1 %): csa_amp's tail-bias generator still moves between 1.5 and 1.62 V (doc/failures.md F23) |
