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
`doc/` holds the review table, the failure notes and the plots.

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

`byp` (from master_bias to csa_core and source_follower) holds every filter bypass closed
until the bias is valid; `ib_*` are the trimmed branch currents.

| block | file | what it is |
|---|---|---|
| `csa_core` | `ip/csa_core.spice` (+ `ip/csa_amp.spice`, `ip/csa_feedback.spice`, `ip/reset_switch.spice`); drawn by `layout/csa_core.tcl` | amplifier, Cf and Ccal (cap_mim_m3_1), reset switch; the one drawn block |
| `csa_amp` | `ip/csa_amp.spice` | PMOS-input folded cascode with lvt pair cascodes, degenerated sinks and an lvt cascode mirror, then an nfet common-source stage with Miller compensation; filtered tail bias whose bypass `byp` comes from master_bias |
| `csa_feedback` | `ip/csa_feedback.spice` | Cf, Ccal and the reset switch: the network that the stability bench cuts the loop on |
| `reset_switch` | `ip/reset_switch.spice` | nfet/pfet transmission gate, half-size dummies on both sides, 1 Mohm res_high_po |
| `source_follower` | `ip/source_follower.spice` | pfet_01v8_lvt follower (n-well at its source), 1 mA source with a filtered gate (bypass on `byp`) |
| `master_bias` | `ip/master_bias.spice` | regulated V-to-I, start-up, 5-bit trimmed cascoded mirror, filtered `vcm`; a bias-valid condition (supply above 1.5 V, regulation within about 5 %, no trim write) holds the one power-up timer clear, whose output `byp` closes every filter bypass of the IP |
| `window_comparator` | `ip/window_comparator.spice` | continuous-time comparator, pfet_01v8_lvt pair, a few mV of hysteresis |
| `alfchargepreamp` | `ip/alfchargepreamp.spice` | the top; sky130_fd_sc_hd cells drive `rst`/`rst_b` |
| `reset_ctrl` | `rtl/reset_ctrl.sv`, `rtl/reset_ctrl_cosim.sv` | level-sensitive reset controller and its d_cosim wrapper |

## Results

This landing draws csa_core and simulates its extracted layout in every bench, trims every
bench on its own circuit and adds the power-up, comparator-mismatch and closed-loop-step
rows. Figures of this tree from single bench runs (`signoff sim signoff/alfchargepreamp.toml
BENCH --corner C`, 2026-12-23, csa_core extracted, the other blocks schematic; each ENC
figure an estimate from .noise):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_enc, csa_core alone (`signoff run signoff/csa_core.toml`), e rms | 40.00 | 35.24 | 49.74 |
| enc, whole IP, e rms (limit 80; stretch 40 at tt, missed) | 40.26 | | |
| charge gain, mV/fC (15 to 20), code 16 | 17.30 | 15.38 | 19.61 |
| INL, % / swing, V | 0.11 / 0.559 | | |
| rise, ns | 39.7 | | |
| reset: settle, us / pedestal, mV | 0 / 0.52 | | |
| closed-loop step of the real core, phase margin, deg (loopstep) | 73.1 | | |
| charge loop, reset open: phase margin, deg (stability, schematic copies) | 67.84 | 68.68 | 67.14 |
| charge loop, reset closed: phase margin, deg | 58.00 | 61.70 | 53.24 |
| V-to-I loop of master_bias: phase margin, deg | 70.47 | 67.84 | 72.15 |
| power-up CI case: tail / follower error, % | 0.17 / 0.06 | | 0.20 / 0.06 |
| function, errors | 0 | | |

csa_core: 352.7 x 244.4 um, DRC 0 in KLayout's and Magic's decks, LVS match. The whole
`.ci/run` of this tree was started but not seen to its end while this page was written;
what is not met is listed in `signoff/pending`. The table below is the previous landing's
(CI run of commit 94c05e8, schematic, untrimmed code 16), kept for comparison:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, 1 pF and 10 pA detector, 1 us CR-RC, extracted core (estimate from .noise) | at most 80 | 47.533 | e rms | ff_hot | 33.767 | 47.533 | met on the schematic |
| ENC stretch goal at typical (estimate from .noise) | at most 40 | 37.557 | e rms | tt | 37.557 | 37.557 | met on the schematic (stretch) |
| charge gain at the cable output, per charge injected through Ccal | at least 15, at most 20 | 19.801 | mV/fC | ff_hot | 15.202 | 19.801 | met on the schematic |
| charge gain with mismatch (Ccal to Cf matching, offsets), fixed seeds | at least 15, at most 20 | 17.242 | mV/fC | tt sample 3 | 17.242 | 17.302 | met on the schematic |
| integral nonlinearity over 0 to 20 fC, of full scale | at most 1 | 0.14255 | % | ff_hot | 0.064143 | 0.14255 | met on the schematic |
| output excursion at the cable output that stays within 1% of the 0 to 20 fC line | at least 0.4 | 0.48838 | V | ss_cold | 0.48838 | 0.64114 | met on the schematic |
| 10-90% rise time at the cable output, extracted core | at most 100 | 46.24 | ns | ss_cold | 36.585 | 46.24 | met on the schematic |
| time after the reset opens until the output stays within 5 mV of its baseline | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic |
| pedestal: output step left by the opening reset switch, magnitude | at most 20 | 1.3146 | mV | tt | 0.061038 | 1.3146 | met on the schematic |
| pedestal with mismatch between the switch and its dummies, fixed seeds | at most 20 | 0.97209 | mV | tt sample 5 | 0.00014223 | 0.97209 | met on the schematic |
| master bias error after trim, magnitude, of target | at most 5 | 0.234 | % | ss_cold | 0.108 | 0.234 | met on the schematic |
| master bias error after trim, with mismatch at every corner, fixed seeds | at most 5 | 2.569 | % | ff_hot sample 1 | 0.2682 | 2.569 | met on the schematic |
| master bias error before trim, at the nominal code, signed (reported) | no limit | 0.036 | % | tt | -10.69 | 14.048 | measured on the schematic (stretch) |
| power of the whole IP from vdd, from a settled transient | at most 8 | 5.0508 | mW | tt | 5.0508 | 5.0508 | met on the schematic |
| whole-circuit transient at typical: wrong events counted | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| whole-circuit transient at every corner: wrong events counted | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| phase margin of the charge amplifier loop, reset open, 1 pF detector | at least 45 | 64.936 | deg | ff_hot | 64.936 | 67.322 | met on the schematic |
| phase margin of the charge amplifier loop with the reset switch closed | at least 45 | 54.533 | deg | ff_hot | 54.533 | 61.42 | met on the schematic |
| phase margin of the V-to-I regulation loop | at least 45 | 67.647 | deg | ss_cold | 67.647 | 72.273 | met on the schematic |
| time from the supply reaching 90% until the master current is within 5% of its final value | at most 20 | 3.9952 | us | ss_cold | 0.82422 | 3.9952 | met on the schematic |
| model ENC against the transistors' .noise ENC at 1 pF and 1 us, magnitude | at most 15 |  | % |  |  |  | not measured |
| self-checking bench of the reset controller against its model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing, DRC and antenna violations of the routed controller | at most 0 |  | violations |  |  |  | not measured |
| vth_hi less the highest amp_out while a single 20 fC event from the baseline is read | at least 0 | 31.058 | mV | ff_hot | 31.058 | 151.62 | met on the schematic |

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
`make powerup` runs the power-up bench (supply ramps of 1 us to 1 ms, and the CI case: a
50 us power-off and a trim write) at the three corners and records its output, misses
included, in `doc/powerup.md` (about 25 minutes on two cores).

## Layout of the repository

`ip/` blocks · `layout/` Magic script of csa_core and its plot · `rtl/` controller and its
d_cosim wrapper · `benches/` decks and `include/` (harness, thresholds, trim search, Ccal
probe, cable, controller) · `measure/` measurement code · `signoff/` limits copies,
configurations (`alfchargepreamp.toml` of kind models, `csa_core.toml` of kind analog),
pending list · `crossings/` the crossings configuration and its report · `tests/` pytest,
`cases/`, `faults/` · `doc/` review table, failure notes, second-review cases, records
(crossings, power-up, DC plan), plots.
