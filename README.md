# alfchargepreamp

alfchargepreamp is a charge-sensitive preamplifier IP in SKY130 for point-contact
germanium detectors in low-background dark-matter and neutrino experiments: one channel
for a 1 pF detector with 10 pA of leakage, aiming at an equivalent noise charge of at most
80 electrons rms behind a 1 us CR-RC shaper. A folded-cascode amplifier integrates the
detector's charge on a MIM feedback capacitor (48.1 fF drawn, about 53 fF with what the
layout adds); a 50 fF capacitor of the same kind injects test charge; a source follower drives 1 m of cable. Every branch current scales from one
trimmable master bias: a V-to-I converter forces a reference voltage across a res_high_po
resistor, and a 5-bit binary-weighted trim word at pins brings the current back to
target across corners. Two window comparators and a reset controller (SystemVerilog)
reset the feedback capacitor through a transmission gate with dummies and a 1 Mohm series
resistor. The core (amplifier, capacitors and switch) is drawn in Magic from the kit's
device generators and signed off on its extracted layout. Supply 1.62-1.98 V, -40 to 85 C. The kit's models do not cover cryostat
temperatures; the trim range is the margin for them.

The specification is held in `signoff/alfchargepreamp.limits.toml` (a locked copy);
`doc/` holds the datasheet (doc/datasheet.md), the review table, the failure notes, the
records and the plots.

## Block diagram

```
              vref  t4..t0                          vth_hi   vth_lo
               |       |                              |        |
         +-----v-------v------+   ib_*, vcm    +-------v--------v-------+
         |    master_bias     |--------------->| window_comparator  x2  |--> above, below
         | V-to-I, 5-bit trim |---+ byp        +-------^----------------+        |
         +---------+----------+   |                    | amp_out                 v
                   | imon         |   +----------------+-------+        reset_ctrl (SV,
                   v              +-->|        csa_core        |        d_cosim in benches)
  detector    Cdet 1 pF + 10 pA  in   | csa_amp + Cf 48f       |  amp_out     |  rst_pulse
  ------------------------------->----| + Ccal 50f + reset_sw  |----+         v
  cal (step, 50 ohm) -------> cal --->|   rst, rst_b <---------|--- kit cells (inv/buf)
                                      +------------------------+    |
                                                                    v
                                       source_follower ------> out ---[1 m cable]---> far end
```

`byp` (from master_bias to csa_core and source_follower, and through a kit buffer to the
pin `bias_invalid` and the reset controller) holds every filter bypass closed until the
bias is valid, and the reset switch closed until one full reset pulse after that: at
power-up, after a supply drop under 1.575 V and after a trim write; `ib_*` are the trimmed
branch currents.

| block | file | what it is |
|---|---|---|
| `csa_core` | `ip/csa_core.spice` (+ `ip/csa_amp.spice`, `ip/csa_feedback.spice`, `ip/reset_switch.spice`); drawn by `layout/csa_core.tcl` | amplifier, Cf and Ccal (cap_mim_m3_1), reset switch; the one drawn block |
| `csa_amp` | `ip/csa_amp.spice` | PMOS-input folded cascode with lvt pair cascodes, degenerated sinks and an lvt cascode mirror, then an nfet common-source stage with Miller compensation; filtered tail bias whose bypass `byp` comes from master_bias |
| `csa_feedback` | `ip/csa_feedback.spice` | Cf, Ccal and the reset switch: the network that the stability bench cuts the loop on |
| `reset_switch` | `ip/reset_switch.spice` | nfet/pfet transmission gate, half-size dummies on both sides, 1 Mohm res_high_po |
| `source_follower` | `ip/source_follower.spice` | pfet_01v8_lvt follower (n-well at its source), 1 mA source with a filtered gate (bypass on `byp`) |
| `master_bias` | `ip/master_bias.spice` | regulated V-to-I, start-up, 5-bit trimmed cascoded mirror, filtered `vcm`; a bias-valid condition (supply above 1.575 V, regulation within about 10 %, no trim write) holds the one power-up timer clear, whose output `byp` closes every filter bypass of the IP |
| `window_comparator` | `ip/window_comparator.spice` | continuous-time comparator: pfet_01v8_lvt pair (80/2) folded into cascoded nfet sinks, L = 2 um loads with cross-coupled devices 1.04 times the diodes for 6-18 mV of hysteresis with mismatch |
| `alfchargepreamp` | `ip/alfchargepreamp.spice` | the top; sky130_fd_sc_hd cells drive `rst`/`rst_b` and buffer `above`, `below` and `bias_invalid` (byp) to the pins |
| `reset_ctrl` | `rtl/reset_ctrl.sv`, `rtl/reset_ctrl_cosim.sv`; routed by `flow/run.sh` | level-sensitive reset controller (inputs `clk`, `rst_n`, `bias_invalid`, `above`, `below`, `req`; outputs `rst_pulse`, `inhibit`) and its d_cosim wrapper: a request level starts a pulse of 10 clocks and a hold-off of 20; while `rst_n` is low or `bias_invalid` high the switch is held closed, and it opens one full pulse after the later of the two ends (through a 2-flop reset synchroniser); through the stock OpenROAD flow on sky130hd (`make flow`) |

Pins of the top (`alfchargepreamp`), in order: `vdd`, `vss`; `in` (detector), `cal`
(calibration step into Ccal); `out` (follower, into the cable), `amp_out` (core output,
a test point); `vref` (0.50 V reference), `imon` (master-current monitor), `t0`..`t4`
(trim word); `vth_hi`, `vth_lo` (window thresholds); `above`, `below` (comparator
outputs, to the controller's request inputs); `rst` (from the controller's `rst_pulse`,
high = switch closed); `bias_invalid` (high while the bias is not valid, to the
controller's hold input of that name).

## Results

The table is the CI run of commit 935880c (`.ci/run` on a clean clone with an empty HOME,
2026-12-24, 8 cores: 949 s in all), written by doc/results_table.py from the two
configurations' reports. Verdicts: SIGNOFF OPEN alfchargepreamp; SIGNOFF PASS csa_core. Each miss is in
`signoff/pending` with its figure and reason.

What was simulated: csa_core is its extracted layout (Magic, capacitance; each
transistor's fingers merged back into one device by layout/merge_fingers.py, 564 fingers
into 36 devices) in every bench that holds it, `enc`, `rise_time` and
`csa_step_stability` included; the kit cells of the top (sky130_fd_sc_hd inv_1 and
buf_1, which drive the reset switch and buffer the pins) are the kit's layout as Magic
extracts it, with junction areas and wiring; master_bias, source_follower and the
comparators are schematics; signoff wrote "schematic" beside every simulated figure. The three
loop margins are read on schematic loop copies (benches/include/stability_loop.sp).
`model_agreement` is the model (model/csa_model.py) against the transistors' .noise ENC
at 1 pF and 1 µs; `logic_*` the RTL in Icarus; `flow_*` the routed controller; the
`bias_hold_*` rows the function bench's power-up, trim write and drop-out with the reset
held by the bias (R9). Every ENC figure is an estimate from .noise. signoff notes no operating point converged by ngspice's transient fallback.

| configuration | row | status | figure (signoff's line) |
|---|---|---|---|
| alfchargepreamp | enc | pass | 46.697 e rms (at most 80) at ff_hot; 3 values from 38.152 to 46.697 |
| alfchargepreamp | charge_gain | pass | 15.3785 mV/fC (at least 15, at most 20) at ss_cold; 3 values from 15.379 to 19.615 |
| alfchargepreamp | charge_gain_mismatch | error | 5 of 10 runs gave no value: at tt sample 2, the post of bench gain exited with 1: error: run.log: an operating point of the figure (after the mark trim_word_op) was found only by ngspice's pseudo-transient fallback ('Note: Transient op started'): not a DC state; see build/signoff/alfchargepreamp/spec/gain/tt_sample_2/post.log |
| alfchargepreamp | inl | pass | 0.159331 % (at most 1) at ff_hot; 3 values from 0.0717 to 0.15933 |
| alfchargepreamp | output_swing | pass | 0.494083 V (at least 0.4) at ss_cold; 3 values from 0.49408 to 0.59562 |
| alfchargepreamp | rise_time | pass | 44.4655 ns (at most 100) at ss_cold; 3 values from 43.344 to 44.465 |
| alfchargepreamp | reset_settle | pass | 0.0266004 us (at most 2) at ff_hot; 3 values from 0.0090902 to 0.0266 |
| alfchargepreamp | reset_pedestal | pass | 17.3745 mV (at most 20) at ff_hot; 3 values from 6.0418 to 17.375 |
| alfchargepreamp | reset_pedestal_mismatch | error | 5 of 10 runs gave no value: at tt sample 2, the post of bench reset exited with 1: error: run.log: an operating point of the figure (after the mark trim_word_op) was found only by ngspice's pseudo-transient fallback ('Note: Transient op started'): not a DC state; see build/signoff/alfchargepreamp/spec/reset/tt_sample_2/post.log |
| alfchargepreamp | bias_trim | pass | 1.716 % (at most 5) at ff_hot; 3 values from 0.369 to 1.716 |
| alfchargepreamp | bias_trim_mismatch | pass | 2.372 % (at most 5) at ss_cold sample 2; 30 values from 0.517 to 2.372 |
| alfchargepreamp | power | pass | 5.19662 mW (at most 8) at tt |
| alfchargepreamp | function_typical | pass | 0 errors (at most 0) at tt |
| alfchargepreamp | function | pass | 0 errors (at most 0) at tt; 3 values from 0 to 0 |
| alfchargepreamp | csa_stability | pass | 66.6457 deg (at least 45) at ff_hot; 3 values from 66.646 to 67.893 |
| alfchargepreamp | csa_reset_stability | pass | 52.6319 deg (at least 45) at ff_hot; 3 values from 52.632 to 60.825 |
| alfchargepreamp | bias_stability | pass | 67.8351 deg (at least 45) at ss_cold; 3 values from 67.835 to 72.151 |
| alfchargepreamp | startup | pass | 4.40683 us (at most 20) at ss_cold; 3 values from 0.857 to 4.4068 |
| alfchargepreamp | model_agreement | pass | 0.410385 % (at most 15) at ff_hot; 3 values from 0.17574 to 0.41038 |
| alfchargepreamp | logic_bench | pass | 0 failures (at most 0) at tt |
| alfchargepreamp | logic_reset | pass | 0 outputs (at most 0) at tt |
| alfchargepreamp | flow_setup | pass | 4.3819 ns (at least 0) at tt |
| alfchargepreamp | flow_hold | pass | 0.1856 ns (at least 0) at tt |
| alfchargepreamp | flow_route | pass | 0 violations (at most 0) at tt |
| alfchargepreamp | fullscale_kept | pass | 3.73609 mV (at least 0) at ff_hot; 3 values from 3.7361 to 132.03 |
| alfchargepreamp | bias_hold_powerup | pass | 0.555255 us (at least 0.5) at ff_hot; 3 values from 0.55526 to 0.57998 |
| alfchargepreamp | bias_hold_trim | pass | 0 errors (at most 0) at tt; 3 values from 0 to 0 |
| alfchargepreamp | bias_hold_trim_return | pass | 0.183835 mV (at most 5) at tt; 3 values from 0.025552 to 0.18383 |
| alfchargepreamp | bias_hold_dropout | pass | 0 errors (at most 0) at tt; 3 values from 0 to 0 |
| alfchargepreamp | bias_hold_dropout_return | pass | 0.151307 mV (at most 5) at tt; 3 values from 0.0074421 to 0.15131 |
| alfchargepreamp | cmp_above_kept | pass | 12.1596 mV (at least -14, at most 20) at ss_cold sample 6; 30 values from 1.0481 to 12.16 |
| alfchargepreamp | cmp_below_release | pass | 9.31078 mV (at most 10) at ss_cold sample 10; 30 values from 0.10852 to 9.3108 |
| alfchargepreamp | cmp_below_catch | pass | -10.9806 mV (at least -20) at ss_cold sample 5; 30 values from -10.981 to 1.3614 |
| alfchargepreamp | cmp_hi_hysteresis | pass | 6.00514 mV (at least 1, at most 30) at ff_hot sample 7; 30 values from 6.0051 to 17.741 |
| alfchargepreamp | cmp_lo_hysteresis | pass | 5.73496 mV (at least 1, at most 30) at ss_cold sample 9; 30 values from 5.735 to 11.089 |
| alfchargepreamp | csa_step_stability | pass | 67.2991 deg (at least 45) at ff_hot; 3 values from 67.299 to 70.266 |
| alfchargepreamp | powerup_vcm | pass | 0.255078 mV (at most 1) at ff_hot; 3 values from 0.028518 to 0.25508 |
| alfchargepreamp | powerup_tail | pass | 0.244834 % (at most 1) at ff_hot; 3 values from 0.028657 to 0.24483 |
| alfchargepreamp | powerup_follower | pass | 0.316555 % (at most 1) at ff_hot; 3 values from 0.082222 to 0.31655 |
| alfchargepreamp | powerup_amp_out_low | pass | 0.279503 V (at least 0.22) at ff_hot; 3 values from 0.2795 to 0.28004 |
| alfchargepreamp | powerup_amp_out_high | pass | 0.280066 V (at most 0.78) at ss_cold; 3 values from 0.27972 to 0.28007 |
| alfchargepreamp | powerup_trim_close | pass | 0.1523 us (at most 1) at ss_cold; 3 values from 0.0857 to 0.1523 |
| csa_core | core_enc | pass | 45.9936 e rms (at most 80) at ff_hot; 3 values from 37.958 to 45.994 |

Each row at each corner and its mismatch range is in the datasheet (doc/datasheet.md),
with the trim procedure, power by block, the crossings and the curves.

Time of each bench in that run (from the first to the last file of each run folder,
summed over corners and samples; `.ci/run` prints them):

| bench | runs | CPU s in all | longest run s |
|---|---|---|---|
| reset | 13 | 1113 | 116 |
| trim | 33 | 1065 | 47 |
| comparator | 30 | 887 | 48 |
| function | 3 | 714 | 249 |
| powerup | 3 | 383 | 150 |
| startup | 3 | 382 | 150 |
| linearity | 3 | 321 | 110 |
| gain | 13 | 283 | 43 |
| rise | 3 | 109 | 37 |
| flow | 1 | 75 | 75 |
| loopstep | 3 | 43 | 16 |
| stability | 3 | 25 | 10 |
| enc | 3 | 15 | 6 |
| power | 1 | 10 | 10 |
| model | 3 | 10 | 4 |
| logic | 1 | 4 | 4 |

The whole-circuit transient at tt (`make run`), with the reset controller in the loop:

![whole circuit at tt](doc/function_tt.png)

## Tools

The project needs `ngspice` (45, with XSPICE d_cosim and Icarus's `ivlng`), Icarus
Verilog, Python 3 with venv, GNU make, Magic (8.3, headless) with the sky130A kit in
`$PDK_ROOT`, netgen and KLayout (which signoff runs for DRC and LVS), and **`signoff`**, the sign-off command installed
on this machine. `signoff run` ends with one line; only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

    make run     # the whole-circuit transient at typical (benches/function.sp, reset
                 # controller in the loop), its figures and doc/function_tt.png
    make test    # pytest, then `signoff run` on every configuration in signoff/, then
                 # prints signoff/pending
    make layout  # the drawn core, build/layout/csa_core.gds (Magic, layout/csa_core.tcl)
    make extract # Magic's extraction of it with each transistor's fingers merged
                 # (layout/merge_fingers.py): the netlist that every bench simulates
    make nodeset # the IP's settled power-up state at tt, ss_cold, ff_hot, ss_cold_plow,
                 # ff_hot_lowv and ff_hot_phigh (three at a time, about 10 minutes), written
                 # into benches/include/nodeset_op.sp (generated): first guesses of each .op
    make crossings, make powerup, make dcplan  # records outside CI (doc/)
    make model-records  # the model's ENC against C_det and peaking time and its INL,
                 # with transistor points: doc/model_records.md, doc/enc_model.png
    make power-blocks   # idle supply current and power by block: doc/power_blocks.md
    make datasheet-plots OUT=DIR RUN="..."  # the datasheet's curves from a signoff run

Both set up what they need on a fresh machine: the reset controller is compiled with
Icarus (`make rtl`), and a Python environment with `requirements.txt` is made in
`build/venv`. CI (`.ci/run`) installs what the machine lacks and runs `make test`.
`make layout` builds the drawn core (`build/layout/csa_core.gds`, from `layout/csa_core.tcl`
in Magic, in about 5 s; `make test` does it first) and `make layout-png` draws
`doc/csa_core_layout.png` from it.
`make dcplan` records the operating points at ss_cold (DR4, DR5) in `doc/dcplan_ss_cold.txt`;
it reads devices inside csa_core, so it runs on the schematic (`--schematic`), from
`crossings/crossings.toml`.
`make crossings` runs each block's bench at the five crossings of the specification's
ranges (outside CI, on the schematic) and records them in `doc/crossings.md`.
`make logic` runs the logic bench of the reset controller (`rtl/tb/logic.sh`, Icarus, about
6 s): the RTL against a cycle-level model at PULSE_CYCLES/HOLDOFF_CYCLES 10/20, 1/0 and 3/5,
the DR7 cases, the bias-hold cases (bias_invalid at power-up, inside a pulse and a hold-off,
over rst_n) and fixed-seed random runs on every input, then the reset test from the all-X
state (rst_n or bias_invalid as the hold); it prints
`failures` and `unknown_outputs`, as the command bench `logic` of the sign-off does.
`make powerup` runs the power-up bench (supply ramps of 1 us to 1 ms, and the CI case: a
50 us power-off and a trim write) at the three corners and records its output, misses
included, in `doc/powerup.md` (about 25 minutes on two cores).

The flow bench (`make flow`, or `signoff sim signoff/alfchargepreamp.toml flow --corner tt`)
takes rtl/reset_ctrl.sv through the stock OpenROAD flow on sky130hd at its slow (ss,
1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners and reads the final database one
corner at a time with a 5 % derate: worst setup slack 4.3865 ns (the 5 ns bound from the
asynchronous pins to their synchronisers, slow corner; 46.6 ns on the clocked paths), worst
hold slack 0.1859 ns (fast corner), 0 routing DRC and 0 antenna violations, in about
2 minutes on two cores (a run on this tree, not a CI run). The routed block is
doc/reset_ctrl_layout.png (`make flow-png`).

## Layout of the repository

`ip/` blocks · `model/` the Python model of gain, INL, noise and ENC, its bench and records · `layout/` Magic script of csa_core and its plot · `rtl/` controller and its
d_cosim wrapper, `rtl/tb/` its logic bench (cycle-level model, checks, reset test, logic.sh) · `flow/` the controller's OpenROAD flow (config.mk, SDC, run.sh, report.tcl) · `benches/` decks and `include/` (harness, thresholds, trim search, Ccal
probe, cable, controller, the generated first guesses nodeset_op.sp and its generator
gen_nodeset.py) · `measure/` measurement code · `signoff/` limits copies,
configurations (`alfchargepreamp.toml` of kind models, `csa_core.toml` of kind analog),
pending list · `crossings/` the crossings configuration and its report · `tests/` pytest,
`cases/`, `faults/` · `doc/` the datasheet and its generators (datasheet_table.py, datasheet_plots.py,
power_blocks_record.py), review table, failure notes, second-review cases, records
(crossings, power-up, DC plan, model, power by block), plots, and results_table.py (the
results table).
