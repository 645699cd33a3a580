# Review table

The findings of the plan's design review (DR1-DR8) and of the review of the first landing
(R1-R8), each with the run or test that shows it closed, and its result. ENC figures are
estimates from .noise.

## Plan review (DR1-DR8)

Results at the first landing: schematic, from `signoff run signoff/alfchargepreamp.toml`
of 2026-12-22 (signoff 1.6c, three corners: tt, ss_cold, ff_hot) unless a row names
another run. The README's table gives this landing's figures.

| finding | shown by | result at this landing |
|---|---|---|
| DR1 — reset resistor sized by the wrong time constant | `stability.csa_reset_pm_deg` at every corner (row `csa_reset_stability`); `reset` bench: `settle_us`, and `closed_pp_mv` (peak-to-peak of amp_out over the last 1.5 us of a closed reset kicked by a 10 fC step); planted fault `rs_wrong_time_constant` (R_s = 50 kohm) | R_s = 1 Mohm of res_high_po. Phase margin with the reset closed 54.5-61.4 deg, crossover about 20 MHz; settle 0 us at every corner; closed_pp_mv 0.0007-0.0009 mV (no ringing). With R_s at 50 kohm the margin reads -7.4 deg at tt (`signoff sim ... stability --corner tt` on a patched copy), and the `faults` check catches the fault: closed |
| DR2 — the noise bench had no valid operating point | `enc` bench: noiseless 10 Gohm from amp_out to `in`, diode at `temp=27`; the post prints the `.op` amp_out against the reset-closed baseline and the diode current, and no figure if they are off; tests of `measure/enc.py` that feed it a railed operating point, a railed baseline and a diode turned round (`tests/test_measure.py`, the `enc` tests) | amp_out op against baseline: 0.07 mV (tt), 0.10 mV (ss_cold), 8.5 mV (ff_hot), limit 50 mV; diode current -9.990 pA at every corner; the railed cases fail as they must: closed |
| DR3 — white-noise terms of the ENC budget ten times too small | `enc` bench prints its contributions by device group | at tt, 37.6 e in all (ss_cold 33.8, ff_hot 47.5), against 80: input pair 27.7 (about 70 % 1/f), folding sinks 11.2, detector leakage 10.7, sink degeneration 10.4, pfet load 10.3, bias filters 10.0, tail 6.7, local bias 5.0, master_bias 3.9, follower 1.5. The budget's pair and sink terms (12-15 and 10-14 e) hold; bias noise, absent from the budget, was 380 e before the filters (doc/failures.md F5): closed |
| DR4 — the chain does not fit 1.62 V at ss_cold | `make dcplan` (benches/dcplan.sp at ss_cold, recorded in doc/dcplan_ss_cold.txt); row `output_swing` at every corner | pair V_SG 1.124 V at ss_cold; every device of the signal stack saturated at the baseline and at full scale (amp_out 0.75 V), smallest margin V_DS - V_DSAT 0.067 V (degenerated sinks); output swing 0.488 V (ss_cold) to 0.641 V, limit 0.4 V: closed |
| DR5 — one comparator cell must work at both thresholds | `comparator` bench (both thresholds, trip error, delay, hysteresis, input range from `.op`), run by `signoff sim ... comparator --corner ss_cold`; `function` at every corner | the pfet_01v8_lvt pair is folded into cascoded nfet sinks, so it works at 0.22 V too: at ss_cold trip error 0.015 / 0.010 mV, hysteresis 9.4 / 8.0 mV, delay 161 / 142 ns (0.78 / 0.22 V), input range held across 0.20-0.80 V (`cmr_hi_v` 0.95 V; `signoff sim ... comparator --corner ss_cold`, this tree); function 0 errors at every corner: closed. Open point: with mismatch (10 samples at tt) the hysteresis ranged 0.3-17 mV, which no row bounds yet. Mended cell (F24): input range up to 1.165 / 0.81 / 1.50 V at the lowest of 10 samples (tt / ss_cold / ff_hot), 10 mV over the 0.80 V ceiling at ss_cold; delay 201-517 / 203-776 / 191-436 ns |
| DR6 — vcm takes milliseconds to settle after power-up | `startup` bench: `vcm_settle_us`; `function`: amp_out drift in the 10 us after the first opening, beyond the leakage ramp | vcm within 1 mV 4.3 us (tt), 5.8 us (ss_cold), 1.7 us (ff_hot) after vdd reaches 90 %; drift 0.15 / -0.13 / 0.76 mV (tt / ss_cold / ff_hot), limit 1 mV, with rst_n released 10 us after the supply is up. The same check found the tail-bias filter's drift (doc/failures.md F6): closed. On the extracted core (`signoff sim ... function --corner ff_hot`, first-cut and mended comparator alike) the ff_hot drift was 1.13 mV (doc/failures.md F30): 0.33 mV of it the tail-filter bypass's charge on vbtf, mended (byp stubs drawn away from vbtf, a dummy on vbtf driven by a local inverter): 0.842 / 0.084 / -0.120 mV at ff_hot / tt / ss_cold, extracted core, 0 errors; the rest is 2.85 pA of junction leakage on `in` at 85 C and the bench's ramp taken at 52.4 fF. At the ss, 1.62 V, -40 C crossing the bypass timer ends before the master current settles (2.73 mV, hand copy): open there; the timer's length followed R_ref and the MIM corner (doc/failures.md F35): now Ct*vref/I_trim (trimmed current, gate-oxide Ct), 4.4-4.8 us after the bias is valid at tt, ss_cold, ff_hot and three crossings; function on the extracted core: drift 0.138 / -0.115 / 0.748 mV (tt / ss_cold / ff_hot), 0.440 / 0.134 / 0.791 mV (ss_cold_plow / ss_hot_phigh / ff_hot_lowv), 0 errors, byp falling 1.9-4.9 us before rst_n is released; `make crossings` of 6fa5444: function 0 errors at all five crossings, drift at most 0.795 mV (the crossings row is off the pending list); startup from 0 V (no `uic`, F38): startup_us 2.45 / 5.12 / 0.99 us, byp_open_us 6.73 / 9.12 / 4.03 us at tt / ss_cold / ff_hot |
| DR7 — an edge-triggered controller can lock the channel out | `function` cases "step during a hold-off" and "power-up"; the logic bench (`make logic`, rtl/tb/: rows `logic_bench` and `logic_reset`), its cases "power-up held", "power-up, above high", "level held over hold-offs", "event during a pulse", "event during a hold-off", and its bound on the wait of a request held high; planted fault `request_edge_triggered` (requests taken on their rising edges) | function: the hold-off case fires again at the hold-off's end, and the power-up case holds the switch closed until one pulse after release, at every corner (0 errors). Logic bench (`signoff sim signoff/alfchargepreamp.toml logic --corner tt`, at PULSE_CYCLES/HOLDOFF_CYCLES 10/20, 1/0 and 3/5): 0 failures, 0 unknown outputs; at 10/20 a level high at a release, or rising inside a pulse or a hold-off, fires one clock after inhibit falls, and at every pair a level held high fires every P+H+1 clocks. With the requests taken on their edges (the fault, on a patched copy) it reads 7883 failures: closed |
| DR8 — the bench models gave the wrong charge sign | tests of the measurement code with a swapped sign (`tests/test_measure.py`: `test_linearity_negative_sign_fails`, `test_rise_falling_step_fails`, `test_reset_without_read_charge_signal_fails`; `tests/test_measure_function.py::test_gain_factor_two_and_sign`); the gain bench's own check | a swapped sign fails in every test named; the gain bench prints no figure for a rising calibration step (`--at cal_dir=-1`, run while it was written); detector leakage drawn out of `in`, read charge from a falling step: closed |

## Review of the first landing (R1-R8)

Results at this landing; each row names its runs.

| finding | shown by | result at this landing |
|---|---|---|
| R1 — corners run untrimmed | one trim procedure, benches/include/trim_search.sp (successive approximation on imon, 7 `.op` runs, the word set through the gains of the bit sources), run on its own circuit by enc, gain, linearity, rise, reset, power, stability (each of its three decks, one loop each, its own copy of master_bias), startup and dcplan, and by the function bench on a copy of its own deck (measure/function_trim.py: the Icarus controller runs once per ngspice process; function.py checks the transient's imon against the copy's within 0.3 %); the trim bench's deck includes the same file and judges its code (`tests/test_measure_trim.py::test_trim_judges_the_code_the_search_picks`); every bench prints `trim_code` | codes 16 / 20 / 12 at tt / ss_cold / ff_hot in every bench run; trim bench: error after trim 0.108 / 0.234 / 0.218 %, before trim (code 16) +0.036 / -10.69 / +14.05 %, with 3 mismatch samples at most 2.12 / 1.31 / 2.57 %, steps 3.03-3.10 % at tt. Function, landed cell: 0 errors, full-scale margin 99.1 / 151.4 / 31.9 mV. Trimmed, mended cell: gain 17.26 / 15.19 / 19.81 mV/fC (3 samples at tt: 17.24 lowest), ENC 37.6 / 33.1 / 45.5 e, INL 0.10 / 0.06 / 0.15 %, swing 0.557 / 0.488 / 0.601 V, rise 43.0 / 43.4 / 43.3 ns, function 0 errors with full-scale margin 93.4 / 147.6 / 24.1 mV, power 5.13 mW at tt CI run of commit 65604a6 (extracted core, fingers merged): bias_trim at most 1.716 % (ff_hot), with mismatch at most 2.373 % (30 samples), every bench trimmed; the trim search now ends with `reset` (a fresh circuit at the chosen code) and the harness gives every .op the IP's settled power-up state as first guesses (doc/failures.md F29). |
| R2 — the charge gain leaves its window at the passives-against-transistors crossings | `make crossings` (crossings/crossings.toml outside signoff/, five crossings, doc/crossings.md); signoff/pending `crossing-charge-gain` | the MIM spread alone (1.35) exceeds the window (1.33): on the earlier tree (schematic, code 16) 20.38, 20.20, 14.74 and 14.93 mV/fC at four of the five crossings; listed with the analysis; the fix is a gain trim after the specification is built: open, listed `make crossings` on commit 4ca6271 (doc/crossings.md, extracted core, every bench trimmed): charge gain 20.219 / 20.001 / 14.904 mV/fC at three crossings, 19.579 and 15.068 inside; listed (`crossing-charge-gain`); the other misses there (the enc .op at two crossings, the function drift at two, the stability follower's .op at one, the DC plan's triode devices) are listed under `crossing-*` keys in signoff/pending. `make crossings` on 6fa5444 (the mirror of F34, the timer of F35, first guesses by process, supply and resistor corner of F37; stability rerun after the bias loop's deck was mended, d61f11b): charge gain 20.224 and 14.904 mV/fC outside at two crossings, 19.829, 19.585 and 15.083 inside (listed, `crossing-charge-gain`); enc, reset and function met at four crossings, function 0 errors at all five (drift at most 0.795 mV), rise, INL, swing, startup and trim met at all five, the three loop margins 63.98-69.98 / 52.96-57.29 / 65.17-74.91 deg at four (stability rerun on d61f11b); at ff, 1.98 V, -40 C, passives low the .op runs after the trim search fall back (enc and reset give no figure, the loop step reads from an unsettled point): listed, `crossing-ff_cold_plow-op` (F37). |
| R3 — the reset is tested from 10 fC only | reset bench: a second case, a charge set from the corner's own Cf and baseline that takes amp_out just past vth_hi (the post fails unless amp_out is 0-50 mV over it), the time printed from the reset's start (`settle_start_*_us`) and from its opening; `settle_us` and `pedestal_mv` are the worse case; tests in `tests/test_measure.py` (the worse case in both orders, a second case under or at vth_hi or 51 mV over, overlapping or short records) | landed cell: amp_out 8.0 / 9.3 / 12.5 mV past vth_hi (26.9 / 31.1 / 23.1 fC) at tt / ss_cold / ff_hot; both cases within 5 mV at the opening (settle 0 us; 0.50 us from the reset's start) at every corner; pedestal 10 fC case 0.03 / 0.44 / 4.36 mV, vth_hi case 1.71 / 0.47 / 0.05 mV. Mended cell: 8.0 / 8.5 / 7.6 mV past vth_hi at tt / ss_cold / ff_hot, settle 0 us at every corner, pedestal at most 0.12 / 3.51 / 4.55 mV; 3 mismatch samples at tt at most 0.54 mV CI run of commit 65604a6: reset_settle at most 0.0089 us, reset_pedestal at most 6.06 mV at the three corners; with mismatch (10 samples at tt) three samples read 21.7-41.8 mV and one gives no figure: the pedestal of the extracted core is not resolved at ngspice's default tolerances (F31): open, listed. CI run of commit 42f005b, with the transients at resolving tolerances (reltol 1e-4, chgtol 1e-17; F31) and the per-corner first guesses (F32): reset_pedestal 5.49-13.90 mV at the three corners, reset_pedestal_mismatch 7.17-11.12 mV over 10 samples at tt, reset_settle at most 0.024 us: met, off the pending list. |
| R4 — the comparators' mismatch is unbounded | the project's rows `cmp_above_kept`, `cmp_below_release`, `cmp_below_catch`, `cmp_hi_hysteresis`, `cmp_lo_hysteresis` (signoff/alfchargepreamp.toml, derivation beside them), 10 fixed-seed samples at each corner; the comparator bench wires both uses as the top does and prints the trip points as amp_out less the threshold | landed (first-cut) cell, 10 samples: hysteresis of `above` down to 0.33 / 0.46 mV at tt / ff_hot (bound 1), `below` released up to 17.3 / 16.0 mV over vth_lo (bound 10); at ss_cold one sample trips beyond the bench's 20 mV delay steps and gives no figure: open, listed in signoff/pending. Mended cell (F24), landed: 10 samples at tt / ss_cold / ff_hot (`signoff sim ... comparator --corner C --samples 10`, schematic), every row met: `above` asserting at most 10.0 / 12.2 / 9.1 mV over vth_hi, `below` releasing at most 8.93 / 9.31 / 8.39 mV over vth_lo and asserting down to -10.5 / -11.0 / -9.9 mV, hysteresis at least 6.06 / 6.25 / 6.01 mV (`above`) and 6.19 / 5.73 / 6.20 mV (`below`); the five rows are off signoff/pending; the old stability bench had no operating point at ss_cold with it (F25) CI run of commit 65604a6, 30 samples: `above` asserting 1.05 to 12.16 mV over vth_hi, `below` releasing at most 9.31 mV, catching down to -10.98 mV, hysteresis at least 6.01 / 5.73 mV: met. |
| R5 — duplicated design data | the thresholds in one file, benches/include/thresholds.sp (harness, stability copies, comparator bench); measure/function.py and measure/plot_function.py read them from the record, v(vth_hi) and v(vth_lo) (a '*@ window' line now fails: `tests/test_measure_function.py::test_window_lines_and_bad_thresholds_fail`); the trim procedure in one file (R1); the power-up timer already one signal from master_bias | one source each: closed |
| R6 — a slow supply ramp leaves vcm frozen far from its tap; bypass timers that nothing clears; a trim change filtered with no bypass | `powerup` bench (benches/powerup.sp, whole IP through the harness, trimmed by benches/include/trim_search.sp), rows `powerup_vcm`, `powerup_tail`, `powerup_follower`, `powerup_amp_out_low`, `powerup_amp_out_high`, `powerup_trim_close` in CI on its default case (10 us ramp, 50 us off, 10 us ramp, one-LSB trim write); `make powerup` (doc/powerup.md): ramps of 1 us, 10 us, 100 us, 200 us and 1 ms at tt, ss_cold, ff_hot; the same deck on commit 5267ea3 (csa_amp's own bypass probed) | One timer in master_bias (master_bias_valid), held clear while the supply is under 3*vref (1.5 V), fb is more than ~5 % under vref, or a trim pin changes. CI case, schematic, three corners: vcm within 0.077 mV of vcmr, tail within 0.075 %, follower within 0.085 %, amp_out 0.2795-0.2800 V, bypass closed 0.016-0.034 us after the trim write and open again 3.6-4.6 us later. On 5267ea3 the same case at tt gives tail 12.2 %, follower 1.1 %, vcm 1.3 mV after the power-off, and the trim write never closes the bypass (the run is void). Ramps: 13 of 15 cases within 0.31 % (tail), 0.83 % (follower), 0.49 mV (vcm); 1 ms at ff_hot (the R6 case that sat at 0.144 V) now 0.15 % / 0.44 % / 0.47 mV, amp_out 0.2795-0.2800 V. Open: ss_cold with 200 us and 1 ms ramps, tail 2.06 % and 4.60 % (limit 1 %): csa_amp's tail-bias generator still moves between 1.5 and 1.62 V (doc/failures.md F23) CI run of commit 65604a6, CI case: vcm within 0.078 mV, tail within 0.206 %, follower within 0.068 %, amp_out 0.2795-0.2800 V, bypass closed 0.017-0.033 us after the trim write: met; the slow ramps at ss_cold stay open (F23). |
| R7 — the stability bench simulates a hand copy of csa_core | loop copies of csa_amp + csa_feedback (ip/csa_feedback.spice, the very file that csa_core uses; no size in the bench); a closed-loop check on the harness's csa_core, the extracted layout (benches/loopstep.sp: 1 fC step, reset open after the operating point): overshoot to phase margin by the second-order relation, row `csa_step_stability` (at least 45 deg) | landed cell: loop-cut / closed-loop margin 67.5 / 74.8 deg at tt (7.3 apart), 68.1 / 74.9 at ss_cold (6.8 apart), 66.7 / 72.9 at ff_hot (6.2 apart); reset-closed margin 59.0 / 62.2 / 54.3 deg; bias loop 70.5 / 67.7 / 72.2 deg. The overshoot is 0.01-0.28 %, near the relation's ceiling. The reset-open DC hold is now 100 Mohm from amp_out to in (F25). Open: once csa_core is drawn, its extracted netlist has no Cw_in / Cw_out for the copies to read. At this landing: the agreement row of the draft (the two figures in one deck) was dropped: with the extracted core and the loop copies in one deck ngspice found no joint operating point (doc/failures.md F25), so the step is its own bench; loopstep at tt on the extracted core 73.1 deg (overshoot 0.23 %) against the loop cut's 67.5 deg (tt, schematic copies), 5.6 deg apart. Each loop is now a circuit of its own (benches/stability_open.sp, stability_closed.sp, stability_bias.sp, run by measure/stability.py), the reset-closed copy started from the reset-open copy's operating point (F25): with the first-cut comparator, reset-open / reset-closed / bias-loop margins 69.38 / 59.60 / 70.47 deg at tt, 70.05 / 63.13 / 67.84 at ss_cold, 68.78 / 54.90 / 72.15 at ff_hot (`signoff sim signoff/alfchargepreamp.toml stability --corner C`, schematic copies); with R_s at 50 kohm (the planted fault) the reset-closed margin reads -7.43 deg at tt. With the mended comparator (F24) the reset-open deck starts from the operating point of the same copy held by 1 ohm (benches/stability_follow.sp, F25): 67.84 / 58.00 / 70.47 deg at tt, 68.68 / 61.70 / 67.84 at ss_cold, 67.14 / 53.24 / 72.15 at ff_hot (the same command, `-j 1`) CI run of commit 65604a6: margins 67.14-68.68 / 53.24-61.70 / 67.84-72.15 deg (reset open / reset closed / bias loop, schematic copies), closed-loop step of the extracted core 68.48-72.62 deg; the planted R_s fault reads 1.79 deg at ss_cold but gives no figure at tt and ff_hot (its follower deck's .op falls back), so signoff does not count the catch: open, listed (F25). CI run of commit 42f005b: margins 67.14-68.68 / 53.18-61.70 / 67.84-72.15 deg, step 68.49-72.64 deg; the follower seeded from the settled IP at its own corner (F25, F32), the planted R_s fault reads a failing margin at all three corners (-10.12 / 1.79 / -22.65 deg at tt / ss_cold / ff_hot by `signoff sim`; signoff counts the catch in CI): closed. |
| R8 — fast, hot and low supply leaves the pair cascodes in triode | dcplan bench at the crossings and at the locked corners (`signoff sim crossings/crossings.toml dcplan --schematic`; doc/failures.md F11) | vcq over 8.6 kohm (XRcq L = 75 um): XMq1/XMq2 at +0.01 to +0.06 V at the three fast, hot corners, the pair 0.22 V or more everywhere; ENC 38.7 e at tt and 42.0 e at ff_hot on the schematic (from 37.6 and 47.5). XMpc1 (the diode side's cascode of the lvt mirror) stays -0.03 to -0.06 V at ff, 85 C: its effect is a fraction of a percent in the mirror ratio, an input offset that the loop takes up (F11): listed with its effect `make crossings` on commit 4ca6271: csa_mcasc_pc1 in triode at ff, 1.98 V, 85 C, passives high (-0.108 V); at ss, 1.62 V, 85 C, passives high at full scale the sinks (-0.047 / -0.049 V) and the follower's source (-0.075 V); elsewhere the smallest margin +0.001 to +0.077 V: listed (`crossing-dcplan-triode`). Mended: the full-scale point of the DC plan was the bench's (a fixed current through R_s put amp_out at 1.06 V where res_high_po is high; now 0.44 V over the baseline, F33), and the mirror's cascode bias now comes from a replica of its diode side with 480/0.5 cascodes (F34): every device saturated at tt, ss_cold, ff_hot and four crossings (`signoff sim crossings/crossings.toml dcplan --corner X --schematic`, `make crossings` of 6fa5444), XMpc1 +0.051 to +0.571 V, the mirror devices +0.045 V or more; the pair cascodes keep only +0.001 V at ff, 1.98 V, 85 C, passives high (vcq, F11); at ff, 1.98 V, -40 C, passives low the DC plan's baseline .op is a pseudo-transient point (listed, `crossing-ff_cold_plow-op`). csa_core: SIGNOFF PASS after the change (DRC, LVS, core_enc). |
| drawn core (specification, order of work 2) | `signoff run signoff/csa_core.toml` (kind analog: DRC in KLayout's and Magic's decks, LVS in netgen, capacitance extraction, row core_enc); the models configuration simulates the extracted core in every bench; layout fault `pair_drain_on_other_side` | DRC 0, LVS match, area 352.9 x 244.4 um; Cf re-sized to 4.75 um for the 3.8 fF that extraction adds between `in` and amp_out (F18); see the README's table for core_enc, enc and rise on the extracted core CI run of commit 65604a6: `signoff run signoff/csa_core.toml` SIGNOFF PASS (DRC, LVS, capacitance extraction, core_enc 38.30-45.98 e rms, an estimate from .noise, and the layout fault caught); in the models configuration enc 38.20-46.48 e rms and rise_time 43.44-44.55 ns on the extracted core at tt, ss_cold and ff_hot. |

## Review of the third landing (R9-R13)

Results on this tree; each row names its runs. Only R9 is answered here.

| finding | shown by | result on this tree |
|---|---|---|
| R9 — the reset is not held while the bias is invalid | rtl/reset_ctrl.sv takes `bias_invalid` (master_bias's byp through a kit buf_1 in the top, pin `bias_invalid`) as a second hold source beside rst_n, through the same 2-flop reset synchroniser: the switch closed while it is high, opening on the 12th clock edge after it falls. Logic bench (`make logic`): directed cases with the bias invalid at power-up (released after rst_n, before it, alone), inside a pulse (with and without a request held), inside a hold-off, over rst_n, and a glitch; the random runs drive it as a second hold (coverage: inside pulses, hold-offs, overlapping rst_n); the reset test from a bias hold alone. Function bench (benches/function.sp): rst_n released as the supply is up (5 us, before the bias is valid), then with the reset open a one-LSB trim write (65 us) and a 50 us supply drop-out (75 us); measure/function.py judges the hold (rows `bias_hold_powerup`, `bias_hold_trim`, `bias_hold_trim_return`, `bias_hold_dropout`, `bias_hold_dropout_return`). Flow: bias_invalid among the SDC's asynchronous inputs | `make logic`: failures 0, unknown_outputs 0; the planted fault request_edge_triggered still applies and fails logic_bench (7535 failures, `signoff sim ... logic` on a patched copy). `signoff sim signoff/alfchargepreamp.toml function --corner tt`, then `--corner ss_cold,ff_hot -j 2` (extracted core, commit d26df7a with comment-only changes after it): 0 errors at each; byp_margin_us 0.558 / 0.588 / 0.601 (tt / ss_cold / ff_hot, at least 0.5); trim_errors 0 / 0 / 0, trim_return_mv 0.140 / 0.015 / 0.063; dropout_errors 0 / 0 / 0, dropout_return_mv 0.203 / 0.001 / 0.038 (at most 5 mV); drift_mv 0.135 / -0.122 / 0.733 (limit 1). The earlier release lets the leakage ramp run 4.8 us longer before the 20 fC step: fullscale_margin_mv at ff_hot 7.36 (8.68 on main, same bench otherwise). The bench runs 4.1-4.3 min a corner (2.1 min on main). `make flow` (NUM_CORES=2): setup slack 4.3819 ns, hold 0.1856 ns, 0 violations |
