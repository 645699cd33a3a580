# Review table

The findings of the plan's design review (DR1-DR8) and of the review of the first landing
(R1-R8), each with the run or test that shows it closed, and its result. ENC figures are
estimates from .noise.

## Plan review (DR1-DR8)

Results at this landing: the CI run of commit 55d45b0 (`.ci/run` on a clean clone,
2026-12-23; csa_core extracted, the other blocks schematic) unless a row names another
run. The history of each finding is in the commit log and doc/failures.md.

| finding | shown by | result at this landing |
|---|---|---|
| DR1 — reset resistor sized by the wrong time constant | `stability.csa_reset_pm_deg` at every corner (row `csa_reset_stability`); `reset` bench: `settle_us`, and `closed_pp_mv` (peak-to-peak of amp_out over the last 1.5 us of a closed reset kicked by a 10 fC step); planted fault `rs_wrong_time_constant` (R_s = 50 kohm) | R_s = 1 Mohm of res_high_po. CI run of 55d45b0: reset-closed margin 52.63 / 57.09 / 60.82 deg at ff_hot / tt / ss_cold (schematic loop copies), reset_settle at most 0.023 us; the planted fault `rs_wrong_time_constant` (R_s = 50 kohm) caught by the faults check: closed |
| DR2 — the noise bench had no valid operating point | `enc` bench: noiseless 10 Gohm from amp_out to `in`, diode at `temp=27`; the post prints the `.op` amp_out against the reset-closed baseline and the diode current, and no figure if they are off; tests of `measure/enc.py` that feed it a railed operating point, a railed baseline and a diode turned round (`tests/test_measure.py`, the `enc` tests) | CI run of 55d45b0, enc at tt: amp_out .op 0.279669 V against the reset-closed baseline 0.279719 V (0.05 mV; the post's limit 50 mV), diode current -9.990 pA; enc 38.15 / 42.02 / 46.70 e rms at ss_cold / tt / ff_hot (estimates from .noise); the railed cases of the tests fail as they must (`make pytest`): closed |
| DR3 — white-noise terms of the ENC budget ten times too small | `enc` bench prints its contributions by device group | CI run of 55d45b0, enc at tt (estimates from .noise): 42.02 e in all; the drawn core as extracted 40.11 e (its 1/f part 23.82 e; the breakdown does not yet name the core's devices on the extracted netlist), detector leakage 10.73, master_bias 6.29, follower 1.46, the rest under 0.3 each. The budget's pair and sink terms were checked on the schematic's breakdown at the first landing; bias noise, absent from the budget, was 380 e before the filters (doc/failures.md F5): closed |
| DR4 — the chain does not fit 1.62 V at ss_cold | `make dcplan` (benches/dcplan.sp at ss_cold, recorded in doc/dcplan_ss_cold.txt); row `output_swing` at every corner | doc/dcplan_ss_cold.txt (schematic, `make dcplan`): every device of the signal stack saturated at the baseline and at full scale; CI run of 55d45b0: output_swing 0.494 / 0.559 / 0.596 V at ss_cold / tt / ff_hot (limit 0.4): closed |
| DR5 — one comparator cell must work at both thresholds | `comparator` bench (both thresholds, trip error, delay, hysteresis, input range from `.op`), run by `signoff sim ... comparator --corner ss_cold`; `function` at every corner | the pfet_01v8_lvt pair folded into cascoded nfet sinks works at 0.22 V and 0.78 V; CI run of 55d45b0: function 0 errors at every corner, and the five comparator rows met over 30 samples (`above` asserting 1.05 to 12.16 mV over vth_hi, `below` releasing at most 9.31 mV over vth_lo and catching down to -10.98 mV, hysteresis at least 6.01 / 5.73 mV): closed |
| DR6 — vcm takes milliseconds to settle after power-up | `startup` bench: `vcm_settle_us`; `function`: amp_out drift in the 10 us after the first opening, beyond the leakage ramp | CI run of 55d45b0: startup 2.45 / 5.12 / 0.99 us at tt / ss_cold / ff_hot (from 0 V, no `uic`; limit 20); function: amp_out drift in the 10 us after the first opening 0.128 / -0.114 / 0.756 mV (limit 1 mV), byp falling at 11.1 / 12.9 / 10.1 us against rst_n's release at 15 us, 0 errors: closed |
| DR7 — an edge-triggered controller can lock the channel out | `function` cases "step during a hold-off" and "power-up"; the logic bench (`make logic`, rtl/tb/: rows `logic_bench` and `logic_reset`), its cases "power-up held", "power-up, above high", "level held over hold-offs", "event during a pulse", "event during a hold-off", and its bound on the wait of a request held high; planted fault `request_edge_triggered` (requests taken on their rising edges) | CI run of 55d45b0: function 0 errors at every corner (the hold-off case fires again at the hold-off's end; the power-up case holds the switch closed until one pulse after release); logic bench 0 failures, 0 unknown outputs (rows `logic_bench`, `logic_reset`); the planted fault `request_edge_triggered` caught (7883 failures on the patched copy when it was written): closed |
| DR8 — the bench models gave the wrong charge sign | tests of the measurement code with a swapped sign (`tests/test_measure.py`: `test_linearity_negative_sign_fails`, `test_rise_falling_step_fails`, `test_reset_without_read_charge_signal_fails`; `tests/test_measure_function.py::test_gain_factor_two_and_sign`); the gain bench's own check | a swapped sign fails in every test named (`make pytest`, 332 tests passed on 55d45b0); the gain bench prints no figure for a rising calibration step (`--at cal_dir=-1`, run while it was written); detector leakage drawn out of `in`, read charge from a falling step: closed |

## Review of the first landing (R1-R8)

Results at this landing; each row names its run.

| finding | shown by | result at this landing |
|---|---|---|
| R1 — corners run untrimmed | one trim procedure, benches/include/trim_search.sp (successive approximation on imon, 7 `.op` runs, the word set through the gains of the bit sources), run on its own circuit by enc, gain, linearity, rise, reset, power, stability (each of its three decks, one loop each, its own copy of master_bias), startup and dcplan, and by the function bench on a copy of its own deck (measure/function_trim.py: the Icarus controller runs once per ngspice process; function.py checks the transient's imon against the copy's within 0.3 %); the trim bench's deck includes the same file and judges its code (`tests/test_measure_trim.py::test_trim_judges_the_code_the_search_picks`); every bench prints `trim_code` | CI run of 55d45b0: codes 16 / 20 / 12 at tt / ss_cold / ff_hot in every trimmed bench; bias_trim 1.013 / 0.369 / 1.716 % (limit 5 %), 30 mismatch samples at most 2.372 %; before trim (code 16) 0.942 / -10.51 / +15.51 %. The datasheet's hand procedure gives the same codes from the trim bench's sweep (doc/datasheet.md): closed |
| R2 — the charge gain leaves its window at the passives-against-transistors crossings | `make crossings` (crossings/crossings.toml outside signoff/, five crossings, doc/crossings.md); signoff/pending `crossing-charge-gain` | `make crossings` of 6fa5444 (doc/crossings.md, extracted core, trimmed): charge gain 20.224 and 14.904 mV/fC outside the window at two crossings, 19.585 and 15.083 inside, and 19.829 at ff, 1.98 V, -40 C, passives low from a pseudo-transient point: the MIM spread alone (1.35) exceeds the window (1.33); listed (`crossing-charge-gain`, `crossing-ff_cold_plow-op`); the fix is a gain trim: open, listed |
| R3 — the reset is tested from 10 fC only | reset bench: a second case, a charge set from the corner's own Cf and baseline that takes amp_out just past vth_hi (the post fails unless amp_out is 0-50 mV over it), the time printed from the reset's start (`settle_start_*_us`) and from its opening; `settle_us` and `pedestal_mv` are the worse case; tests in `tests/test_measure.py` (the worse case in both orders, a second case under or at vth_hi or 51 mV over, overlapping or short records) | CI run of 55d45b0: reset_settle at most 0.023 us and reset_pedestal 5.26 / 8.93 / 12.81 mV at ss_cold / tt / ff_hot, 10 samples at tt 5.58-12.08 mV (limit 20), both cases (10 fC and just past vth_hi) judged, the worse taken; transients at resolving tolerances (F31): closed |
| R4 — the comparators' mismatch is unbounded | the project's rows `cmp_above_kept`, `cmp_below_release`, `cmp_below_catch`, `cmp_hi_hysteresis`, `cmp_lo_hysteresis` (signoff/alfchargepreamp.toml, derivation beside them), 10 fixed-seed samples at each corner; the comparator bench wires both uses as the top does and prints the trip points as amp_out less the threshold | CI run of 55d45b0, 30 samples: `above` asserting 1.05 to 12.16 mV over vth_hi, `below` releasing at most 9.31 mV and catching down to -10.98 mV, hysteresis at least 6.01 / 5.73 mV; fullscale_kept 8.81 / 76.06 / 133.05 mV at ff_hot / tt / ss_cold: closed |
| R5 — duplicated design data | the thresholds in one file, benches/include/thresholds.sp (harness, stability copies, comparator bench); measure/function.py and measure/plot_function.py read them from the record, v(vth_hi) and v(vth_lo) (a '*@ window' line now fails: `tests/test_measure_function.py::test_window_lines_and_bad_thresholds_fail`); the trim procedure in one file (R1); the power-up timer already one signal from master_bias | one source each (the thresholds, the trim procedure, the power-up timer): closed |
| R6 — a slow supply ramp leaves vcm frozen far from its tap; bypass timers that nothing clears; a trim change filtered with no bypass | `powerup` bench (benches/powerup.sp, whole IP through the harness, trimmed by benches/include/trim_search.sp), rows `powerup_vcm`, `powerup_tail`, `powerup_follower`, `powerup_amp_out_low`, `powerup_amp_out_high`, `powerup_trim_close` in CI on its default case (10 us ramp, 50 us off, 10 us ramp, one-LSB trim write); `make powerup` (doc/powerup.md): ramps of 1 us, 10 us, 100 us, 200 us and 1 ms at tt, ss_cold, ff_hot; the same deck on commit 5267ea3 (csa_amp's own bypass probed) | CI run of 55d45b0, CI case (10 us ramp, 50 us off, 10 us ramp, one-LSB trim write): vcm within 0.125 mV, tail within 0.234 %, follower within 0.170 %, amp_out 0.2795-0.2801 V, bypass closed at most 0.157 us after the trim write: met. Slow ramps (outside CI): ss_cold 1.67 % with 200 us and 4.16 % with 1 ms (F35's run), ff_hot 1.25 % with 1 ms (on 1422fc5), limit 1 %: open, listed (`powerup-slow-ramp`, F23) |
| R7 — the stability bench simulates a hand copy of csa_core | loop copies of csa_amp + csa_feedback (ip/csa_feedback.spice, the very file that csa_core uses; no size in the bench); a closed-loop check on the harness's csa_core, the extracted layout (benches/loopstep.sp: 1 fC step, reset open after the operating point): overshoot to phase margin by the second-order relation, row `csa_step_stability` (at least 45 deg) | CI run of 55d45b0: loop-cut margins 66.65-67.89 / 52.63-60.82 / 67.84-72.15 deg (reset open / reset closed / bias loop, schematic copies from ip/csa_feedback.spice and ip/csa_amp.spice, no size in a bench); closed-loop step of the extracted core 67.69-70.57 deg, read from an overshoot that ngspice's default tolerances do not resolve well (R10, open): the loop cut closed, the agreement check open |
| R8 — fast, hot and low supply leaves the pair cascodes in triode | dcplan bench at the crossings and at the locked corners (`signoff sim crossings/crossings.toml dcplan --schematic`; doc/failures.md F11) | `make crossings` of 6fa5444 (dcplan, schematic): every device saturated at tt, ss_cold, ff_hot and four crossings; the pair cascodes keep +0.001 V at ff, 1.98 V, 85 C, passives high; at ff, 1.98 V, -40 C, passives low the baseline .op is a pseudo-transient point: listed (`crossing-ff_cold_plow-op`) |
| drawn core (specification, order of work 2) | `signoff run signoff/csa_core.toml` (kind analog: DRC in KLayout's and Magic's decks, LVS in netgen, capacitance extraction, row core_enc); the models configuration simulates the extracted core in every bench; layout fault `pair_drain_on_other_side` | CI run of 55d45b0: `signoff run signoff/csa_core.toml` SIGNOFF PASS: DRC 0 in both decks, LVS match, capacitance extraction, area 91 266 um2, core_enc 37.96-45.99 e rms (an estimate from .noise), the layout fault `pair_drain_on_other_side` caught; in the models configuration enc 38.15-46.70 e rms and rise_time 43.37-44.51 ns on the extracted core: closed |

## Review of the third landing and after (R9-R14)

Results on this tree; each row names its runs.

| finding | shown by | result on this tree |
|---|---|---|
| R9 — the reset is not held while the bias is invalid | rtl/reset_ctrl.sv takes `bias_invalid` (master_bias's byp through a kit buf_1 in the top, pin `bias_invalid`) as a second hold source beside rst_n, through the same 2-flop reset synchroniser: the switch closed while it is high, opening on the 12th clock edge after it falls. Logic bench (`make logic`): directed cases with the bias invalid at power-up (released after rst_n, before it, alone), inside a pulse (with and without a request held), inside a hold-off, over rst_n, and a glitch; the random runs drive it as a second hold (coverage: inside pulses, hold-offs, overlapping rst_n); the reset test from a bias hold alone. Function bench (benches/function.sp): rst_n released as the supply is up (5 us, before the bias is valid), then with the reset open a one-LSB trim write (65 us) and a 50 us supply drop-out (75 us); measure/function.py judges the hold (rows `bias_hold_powerup`, `bias_hold_trim`, `bias_hold_trim_return`, `bias_hold_dropout`, `bias_hold_dropout_return`). Flow: bias_invalid among the SDC's asynchronous inputs | `make logic`: failures 0, unknown_outputs 0; the planted fault request_edge_triggered still applies and fails logic_bench (7535 failures, `signoff sim ... logic` on a patched copy). `signoff sim signoff/alfchargepreamp.toml function --corner tt`, then `--corner ss_cold,ff_hot -j 2` (extracted core, commit d26df7a with comment-only changes after it): 0 errors at each; byp_margin_us 0.558 / 0.588 / 0.601 (tt / ss_cold / ff_hot, at least 0.5); trim_errors 0 / 0 / 0, trim_return_mv 0.140 / 0.015 / 0.063; dropout_errors 0 / 0 / 0, dropout_return_mv 0.203 / 0.001 / 0.038 (at most 5 mV); drift_mv 0.135 / -0.122 / 0.733 (limit 1). The earlier release lets the leakage ramp run 4.8 us longer before the 20 fC step: fullscale_margin_mv at ff_hot 7.36 (8.68 on main, same bench otherwise). The bench runs 4.1-4.3 min a corner (2.1 min on main). `make flow` (NUM_CORES=2): setup slack 4.3819 ns, hold 0.1856 ns, 0 violations |
| R10 — figures from unresolved or fallback operating points | the trim search's trial .op runs, op-only copies of each bench's deck (doc/failures.md F49); one check, measure/mlib.py check_no_fallback, after the trim search's mark trim_word_op, in every post whose figure starts from an .op (measure/opcheck.py for the decks without a post), with tests; loopstep at the reset bench's tolerances with a 2 fC step, rerun at ten times tighter (`--at tolx=10`) | cause: the first guesses held the 35 nodes that follow a trim bit at the deck's code while each trial set another word; without them no trial fell back in the op-only copies. loopstep 68.42 / 70.27 / 67.34 deg at tt / ss_cold / ff_hot, the same within 0.001 deg at tolx 10 (`signoff sim signoff/alfchargepreamp.toml loopstep --corner C` on branch commit 5eda274). CI run of 3544578: no transient-fallback note in any bench; every post refuses such a point; the Ccal probe's .op still falls back at three mismatch samples at tt and on the follower fault's copy, which then give no figure (F51): open, listed. The Miller-halved comparison was not run. |
| R11 — records that no run of this tree made | doc/powerup.md (`make powerup` on 88f8fc1), doc/crossings.md (`make crossings` of 6d72ba9, every row at every crossing, "extracted core"), doc/model_records.md (caa6a84), doc/power_blocks.md (55d45b0); the README's one table from the CI run of 3544578; doc/review.md one result per finding; F23, F25, F30, F31 short; the enc breakdown names the drawn core's devices (measure/core_names.py) | slow ramps: tt and ss_cold within 0.90 % at every ramp after the supply trip moved to 1.575 V (F23 attempt 6); ff_hot 1.61-1.70 % (100-200 us) and 1.18 % (1 ms): listed. Crossings: charge gain outside the window at three crossings (listed), ff, -40 C, 1.98 V, passives low without figures for enc, startup, the loop margins (listed). |
| R12 — CI time | doc/review.md R12 below (the power bench from the trimmed operating point, the reset bench in one paused transient); F49's first guesses; the README's bench times from the CI run | CI run of 3544578: 877 s on 8 cores with the model, logic bench and flow (2034 s on 55d45b0); each bench's time in the README: met. |
| R13 — comments and notes that drifted from the circuit | master_bias comments (the regulation trip about 10 % under vref, the OTA tail's V_SD, the supply trip at 1.575 V); XMbk removed (the bias loop's bench copy holds byp at 0 V itself; bias_stability 70.468 deg at tt after, 70.47 before); README finger count (564 fingers into 36 devices); failure notes F23, F25, F30, F31 short; the comparator-budget row off the pending list | closed |
| R14 — kit cells without junction areas | signoff/alfchargepreamp.toml: inv_1, buf_1 as the kit's layout extracted | CI run of 08b813d: reset_pedestal 12.17/6.04/17.37 mV at tt/ss_cold/ff_hot, were 8.93/5.26/12.81; with these cells the pedestal at ff, 1.98 V, -40 C, passives low fails the 20 mV limit (outside the signed-off corners, listed) |

### R12 — where the bench time goes, and the shorter power and reset benches

Where the time goes: each bench's deck from its `signoff sim` run folder, run again by
ngspice with that folder's `.spiceinit` and each log line time-stamped (`rusage` after the
transients), at most two runs at a time. Sample 10 is the slowest mismatch sample of the
last CI run (reset 433 s, gain 310 s); `signoff sim` takes `--samples` 0 or 2 and more, so
its deck is the tt run's with the lines that signoff writes for that sample
(`.param MC_MM_SWITCH=1` twice, `.option seed=10`), run the same way, with
`measure/reset.py` on its folder.

| run | whole run | `.op` runs that fell back to the pseudo-transient | transients |
|---|---|---|---|
| reset, tt, before | 191 s | 103 s: two trim trials (38, 35 s), the Ccal probe's `.ac` point (29 s) | 78 s (probe 16.5, main 61.4), 65 141 steps |
| reset, tt, after | 166 s | 97 s: the same three | 58 s, 48 495 steps |
| reset, sample 10, before | 316 s | 227 s: five trim trials (38-44 s), the Ccal probe's `.ac` point (28 s) | 83 s (probe 17.5, main 65.8) |
| reset, sample 10, after | 266 s | 206 s: the same six | 55 s |
| gain, tt | 134 s | 116 s: two trim trials (40, 45 s), the Ccal probe's `.ac` point (31 s) | 5.6 s |
| gain, sample 10 | 224 s | 211 s: five trim trials (33-41 s), the Ccal probe's `.ac` point (27 s) | 5.9 s |
| power, tt, after | 153 s | 143 s: four trim trials (25-45 s) | 4.4 s, 3 289 steps |

The power bench before: 425 s, a 100 us power-up with `uic` and 10 ns steps at most after
the trim search. The reset deck's netlist is as it was, so the same points fall back before
and after; their times move by some 10 % with the machine's load.

Changes (the decks' analyses and steps; the `.op` runs, the trim search and the refusals of
fallback points are as they were):
- power: a 5 us transient from the operating point at the trimmed code (reset closed, open
  at 1 us, mean over 3-5 us), no `uic`; measure/opcheck.py (the one check of every post) voids a run whose check `.op` or
  transient point was the pseudo-transient's, as measure/enc.py does.
- reset: one transient, paused at 6.9 us (`stop when time > 6.9u`) for the second case's
  charge and resumed with Vcal's last value set for it (`alter @vcal[pwl]`), in place of a
  6.9 us probe run and a 31 us main run from 0; the maximum step 20 ns (was 5 ns), which
  binds only between events. The event times, the windows of measure/reset.py and the
  tolerances are as they were.
- gain: none: its transient is 4 % of the run.

Figures (`signoff sim signoff/alfchargepreamp.toml BENCH --corner C --samples 0 -j 1 --out
build/...` on this branch; before: the same on 7d279c4, and for reset at ff_hot
`signoff sim build/r12_old/old.toml reset_old --corner ff_hot`, a scratch configuration that
includes the project's and adds 7d279c4's deck as a bench; CPU time of the command; sample
10 as above):

| bench | before | after |
|---|---|---|
| power, tt | power_mw 5.1989, drift 0.0065 %, 425 s | 5.1969, drift 0.0009 %, 179 s |
| reset, tt | settle_us 0.016049, pedestal_mv 8.9340 (10 fC 8.9340, vth_hi case 8.9320), 208 s | 0.016039, 8.9286 (8.9286, 8.9223), 188 s |
| reset, ff_hot | 0.023324, 12.8067 (12.8021, 12.8067), 158 s | 0.023322, 12.8059 (12.8016, 12.8059), 134 s |
| reset, sample 10 | 0.016762, 9.3743 (9.3686, 9.3743), 316 s | 0.016761, 9.3685 (9.3685, 9.3619), 266 s |

Power: the 0.002 mW (0.04 %) is the old run's offset. At 90-100 us the filtered gates of
the follower's source and csa_amp's tail were still 0.08 and 0.14 mV off their diodes, what
the bypasses left when they opened at 10 us, relaxing with 0.14 and 0.19 ms (the old deck
rerun with those nodes saved); that run's power against the follower's offset extrapolates
to 5.1968-5.1970 mW at none. Reset: the pedestals move by at most 0.012 mV (0.13 %), as
much as the step sequence alone moves them (two trial versions of the paused run, with the
step from a source in series with Vcal, read 8.9253-8.9282 mV at tt for the 10 fC case),
inside the 0.1 mV to which F31 found the figure stable against ten times tighter
tolerances; the settling times move by at most 0.01 ns, under a tenth of the step there.

Left: the whole-run times are set by the operating points that fall back (116 of gain's
134 s at tt, 211 of 224 s at sample 10); they are R10's. In those trial versions the Ccal
probe's `.ac` point came out Newton's, and read Ccal 52.49 fF against 52.61 from the
fallback point at tt (52.48 against 52.60 at sample 10): the gain bench divides by a Ccal
read at such a point, 0.23 % high.
