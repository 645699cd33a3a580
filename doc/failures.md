# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that
gave them; all are from schematic simulations (ngspice 45, SKY130 models) unless said.

## F1 — Core amplifier: 41-56 dB of open-loop gain in one folded-cascode stage
- Seen: open-loop AC of the first csa_amp (one folded cascode, output on the cascode
  node) with out held at 0.28 V: A0 = 52.6 dB at tt, 56.1 dB at ss_cold, 49.0 dB at
  ff_hot (a run of an open-loop deck with a 1e9 H DC feedback inductor). An earlier cut
  with other sizes gave 41-49 dB. The budget asks for 70 dB; the whole circuit gave
  10 mV/fC instead of about 18 mV/fC.
- Cause: the output rests at vcm = 0.28 V. Under it sit an nfet cascode and a sink, so
  the folding nodes were at 0.15 V and the cascodes had 0.11-0.13 V of V_DS; the sinks at
  0.15 V were close to triode (g_ds 0.4 mS each). The cascode's g_m r_o was about 25 and
  the folding node's resistance about 2 kohm: 60 kohm at the output.
- Fix: two stages. The folded cascode now ends on an inner node n1 at V_GS of an nfet
  common-source second stage (0.76-0.83 V), so its cascodes have 0.4-0.6 V of V_DS; the
  second stage swings out from about 0.1 V to vdd - 0.25 V. Miller capacitor 2 pF, sized
  for the loop crossover at the feedback factor Cf/Ct of about 1/35. A0 is now 91-99 dB
  over the three corners, and the loop crosses at 18-20 MHz with 55-67 deg of margin
  (`signoff sim signoff/alfchargepreamp.toml stability --corner CORNER`).

## F2 — Cascode branch current that depends on a difference of two mirrors
- Seen: in the same first cut, the cascode branches carried 186 uA at ss_cold but 93 uA
  at ff_hot.
- Cause: the branch current is the sink current (0.69 mA, an nfet mirror) less half the
  tail (0.5-0.6 mA, a pfet mirror whose V_SD moves from 0.22 V to 0.85 V over the corners).
- Fix: sinks raised to 0.8 mA each, so the branches carry 0.15-0.24 mA at every corner.

## F3 — pfet cascode bias in triode at ss_cold
- Seen: the vcp replica node at 0.06 V at ss_cold; its nfet sink in triode (7.4 uA of
  10 uA), and the mirror devices with 0.04 V of V_DS - V_DSAT.
- Cause: V_SG of pfet_01v8 is 1.3 V there, so vdd - 0.35 V - V_SG leaves nothing.
- Fix: 25 kohm instead of 35 kohm in the replica, and mirror devices twice as wide
  (W = 320 um): margin 0.085 V at ss_cold (`make dcplan`).

## F4 — MOS wider than 1000 um has no model bin
- Seen: "could not find a valid modelname" for a pfet_01v8 of W = 2000 um.
- Cause: the kit's model bins end at W = 1000 um per instance (wmax 1.0005e-3).
- Fix: no instance wider than 1000 um; wider devices are split into instances.

## F5 — ENC of 337 e: bias noise multiplied into the tail, the sinks and the follower
- Seen: the first enc run of the two-stage amplifier gave 337 e rms at tt (estimate from
  .noise, `signoff sim signoff/alfchargepreamp.toml enc --corner tt`, schematic): 281 e
  from the amplifier's own bias devices, 164 e from master_bias, 75 e from the folding
  sinks, 29 e from the follower's bias, against 80 e.
- Cause: every branch current is a mirror of a 10 uA input, 75-120 times larger, so the
  input's noise and the small bias diodes' 1/f noise come out 75-120 times larger too.
  Tail-current noise moves the tail node, and the pair's C_gs carries it into `in`, which
  has no low impedance; common-mode current in the sinks moves the folding nodes, and the
  pair's C_gd carries that into `in`. The sinks themselves ran in weak inversion with
  g_m 13 mS, above the pair's 8 mS, mostly as 1/f noise.
- Fix, in steps (each an enc run at tt): a 5 Mohm / 40 pF filter on the tail's gate with
  a power-up bypass (126 e, then 106 e); 325 ohm of degeneration under each sink, with the
  folding nodes raised to 0.44 V and an lvt mirror to keep its diode above them, and a
  filtered, bypassed gate on the follower's 1 mA source (56 e); pfet_01v8_lvt cascodes on
  the pair's drains, so that the folding nodes no longer reach `in` (43 e); their gate
  bias at 100 uA into 3.5 kohm instead of 10 uA into 35 kohm (37.6 e). The pair is now the
  largest term (27.8 e, 1/f about 70 % of it).
- Rejected on the way: a pfet pseudo-resistor as the filter resistor. ngspice's gmin
  across its junctions is as large as its conductance, and the `.op` moved the tail gate.
  Filters on the sinks' gates and on the nfet cascode bias (37.5 e with both) are not
  kept: the pair cascodes remove the path that they served, without two more slow nodes
  that must settle at power-up.

## F6 — Power-up drift of amp_out from filters that open before the bias has settled
- Seen: function bench at tt, drift of amp_out over the 10 us after the switch first
  opens, beyond the leakage ramp: 266 mV with filters on the sinks and nfet cascodes;
  10.7 mV with the tail filter alone; 2.8 mV (tt) and 5.4 mV (ss_cold) with its timer at
  about 4 us. The limit is 1 mV.
- Cause: a filter holds the tail gate where it was when its bypass opened. master_bias
  was still settling then (ib_csa moved 26 mV between 8 and 9 us at tt); the held error
  decays with the filter's 215 us and the tail current drifts with it. The tail node then
  drifts, and through C_gs of the pair (0.8 pF against Cf of 52-53 fF) amp_out moves 15 times
  as much: 0.05 % of tail current is about 1 mV.
- Fix: the bypass must open only after master_bias has settled to about 0.01 %. The
  timer's capacitor went to 1.15 pF, so it opens about 6.5 us after the tail bias starts,
  and the function bench releases rst_n 10 us after the supply is up (15 us), not 10 us
  after the start of its 5 us ramp. Drift 0.15 / -0.13 / 0.76 mV at tt / ss_cold / ff_hot
  (`signoff run`, CI of commit 94c05e8). The timer is local and its delay moves with the
  corner (8.7 us at tt, 9.7 us at ss_cold with the shorter capacitor); a bias whose
  settling slows, or an earlier release, brings the drift back.

## F7 — Window comparator dead at the low threshold
- Seen: comparator bench, first cell: at 0.22 V in, 0.01 mV of hysteresis and 6 mV of
  trip error at tt; at ff_hot the pair's V_SD went negative.
- Cause: the pair's drains went into nfet diodes at V_GS 0.55-0.7 V, so at 0.22 V in the
  pfet_01v8_lvt pair sat in triode.
- Fix: the pair's drains fold into nfet sinks held at V_DS of about 0.17 V by cascodes; a
  pfet_01v8 diode and cross-coupled load (beta 1.05) gives the hysteresis. Pair margin at
  0.22 V is now 108 mV or more at every corner; hysteresis 7.1-9.4 mV. Loads of W/L 16/2
  were tried for matching and gave 430-560 ns of delay; 8/1 gives 120-160 ns.
- Still open: with mismatch (10 samples at tt) hysteresis spans 0.3-17 mV.

## F8 — Master bias: start-up, mismatch and vcm
- Start-up took 17 us (tt) and 30 us (ss_cold) after vdd reached 90 %: the starved OTA
  slewed its first stage at 0.04 V/us and the analog sense signal hung half-way. Fixed by
  squaring the sense into a full-swing kick that pulls vg down and lifts the OTA's first
  stage: 2.1 / 4.0 / 0.8 us now (startup bench, tt / ss_cold / ff_hot).
- Outputs mismatched by 2-4 % from small lvt mirror devices (W/L 10/2): now W/L 40/8, each
  output its own instance; 2.6 % worst after trim over 30 samples.
- `m=` alone gives a group of copies one mismatch draw of a single unit: `mult=m` on every
  group, so each group draws for its whole area.
- vcm spread 0.254-0.330 V with mismatch when it came from its own copy of the pass
  device: now a tap on R_ref (0.276-0.288 V).
- Phase margin 44.9 deg at ss_cold (crossover next to the vg pole): a longer OTA pair and
  5 pF of compensation give 68-72.5 deg.
- A vcm bypass that opened before vcm had settled left it at 0.588 V: the timer now runs
  longer and is cleared by the kick.

## F9 — Charge gain under 15 mV/fC at ss_cold
- Seen: gain bench at ss_cold, 14.73 mV/fC with Cf = 55 fF, then 14.92 mV/fC with
  53.3 fF (`signoff run`, 2026-12-22).
- Cause: the kit's MIM corners are +15.8 % and -14.3 %, not the +-11 % first assumed;
  the gain per charge through Ccal is A_sf/Cf, so its spread over the corners (1.30 with
  the follower's gain) nearly fills the 15-20 window (1.33).
- Fix: Cf = 52.4 fF (4.97 x 4.97 um), which centres both ends: 15.20 mV/fC at ss_cold and
  19.80 mV/fC at ff_hot, about 1.2 % inside each limit.

## F10 — Reset-switch pfets leaked into `in`
- Seen: reset bench, far-end slope from the 10 pA leakage 0.10 mV/us against about
  0.17 expected; an `.op` with `in` held at 0.28 V showed 1.5 pA from each pfet junction
  on `in` at tt (about 4.5 pA into `in`, against the detector's 10 pA).
- Cause: the switch pfet and its dummy on `in` had their n-well at vdd, so each p+
  junction on `in` was reverse-biased by 1.5 V. At tt most of those picoamperes are
  ngspice's gmin (1e-12 S across each junction); at 85 C the junctions leak for real.
- Fix: the pfets' n-well on b (amp_out): the junctions on `in` see 0 V at rest and during
  the reset. With gmin at 1e-15 S the junctions on `in` then leak about 3 fA at tt and
  1.2 pA at ff_hot, mostly from the nfets.

## Corners and mismatch as a trimmed part (first corners landing)

## F11 — Comparator trip points and hysteresis spread with mismatch
- Seen: comparator bench, 10 fixed-seed samples at tt (`signoff sim ... comparator
  --corner tt --samples 10`), first cut: hysteresis of `above` 0.33-15.3 mV, trip error
  -16.0 to +14.1 mV; `below` released up to 16.9 mV above vth_lo. The project's new
  rows (R4) ask for at least 1 mV of hysteresis and a release at most 10 mV above vth_lo.
  The same cell (with `mult`) at ff_hot: release up to 16.0 mV, hysteresis down to
  0.46 mV; at ss_cold one of 10 samples trips at -17.8 mV and releases at -21.2 mV from
  vth_hi, beyond the bench's +-20 mV delay steps, so that sample gives no figure.
- Cause: the hysteresis comes from cross-coupled loads 5 % stronger than the diodes, and
  each W/L = 8/1 pfet_01v8 load carried about 3 % of current error (sigma(Vth) 2.1 mV
  times g_m/I of about 14/V), as much as the 5 % itself; the pfet_01v8_lvt pair (W/L
  20/0.5, 10.9 mV um / sqrt(WL): 3.4 mV a device) added the rest of the offset; groups of
  copies written with `m` alone drew one unit's mismatch for the whole group.
- Mend found: loads and their copies at L = 2 um (current error halved at the same
  V_ov), pair W/L 80/2, every current doubled with every width (same densities), `mult`
  on every group, cross devices 1.04 times the diodes. With 10 samples at tt / ss_cold /
  ff_hot: hysteresis 4.7-13.4 / 4.5-16.1 / 4.8-12.2 mV (`above`), release at most 8.6 /
  8.9 / 8.2 mV over vth_lo, `above` asserting -3.5 to +12.2 mV from vth_hi: every R4 row
  met; input ceiling at ss_cold down from 0.95 V to 0.82-0.845 V. Tried on the way: the
  pair alone at 40/1 (trip error -13.6 to +8.9 mV, hysteresis 0.33-16.1 mV: the loads
  dominated); loads 8/2 at the old currents (release up to 11.7 mV).
- Not landed: with the mended cell the stability bench has no operating point at
  ss_cold (F12), before and after that bench's own fix, so the cell is back at the first
  cut, with `mult` on its groups of copies (a correction of its mismatch draw only); the
  R4 rows that miss are listed in signoff/pending with their figures. The mended cell's
  sizes are the ones above; every other bench ran with it at the three corners (function
  0 errors, full-scale margin 93.4 / 147.6 / 24.1 mV at tt / ss_cold / ff_hot).

## F12 — Stability bench without an operating point at ss_cold
- Seen: `signoff sim ... stability --corner ss_cold` once the loop copies were trimmed
  (code 20): the `.op` runs failed gmin and source stepping, and ngspice's
  pseudo-transient fallback left the reset-open circuits (the open loop copy and the
  closed-loop check, each held by 1 Gohm from amp_out to in) at amp_out 12-13 mV; no
  crossover was found, so the run gave no csa_pm_deg. Code 16 (the untrimmed bench)
  converged with the first-cut comparator, not with the mended one of F11
  (`ngspice -b` on the run's deck with signoff's .spiceinit).
- Cause: a folded amplifier whose input starts at 0 V has a second, railed state, where
  the pseudo-transient lands; a 1 Gohm hold gives Newton almost nothing to pull `in`
  to amp_out with.
- Tried without success (ss_cold, signoff's HSPICE-compatible mode): a nodeset of in,
  amp_out and the open copy's nodes at 0.28 V; gminsteps = srcsteps = 100; itl1 = 1000;
  optran to 5 ms; rshunt = 1e12.
- Fix: the DC hold is a 1 MH inductor from amp_out to in (a short at DC, an open above
  its 700 Hz resonance with Cf): the operating point is the unity follower's, found by
  gmin stepping at code 20 (amp_out 0.28002 V) with the first-cut comparator. With the
  mended comparator of F11 the search's `.op` runs at ss_cold still fell to the
  pseudo-transient: open, and the reason that cell is not landed.
