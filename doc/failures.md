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

## F11 — Pair cascodes in triode at the fast, hot crossings
- Seen: `make crossings` (dcplan bench, schematic, code 16) on the tree after commit 5267ea3
  with the filter bypasses on one signal: XMq1/XMq2 at V_DS - V_DSAT = -0.094/-0.098 V
  (ff, 1.62 V, 85 C, passives low), -0.135/-0.142 V (ff, 1.98 V, 85 C, passives high), and
  -0.07 V at the locked ff_hot corner; XMpc1 at -0.028 to -0.064 V at those three.
- Cause: vcq (50 uA into 3.5 kohm, 0.15-0.18 V) sets the pair's drains at vcq + V_SG of
  the lvt cascodes; at ff, 85 C that V_SG is smallest, and the drains fell under the
  folding nodes (0.45 V) plus the cascodes' V_DSAT. The DC plan had been run at ss_cold
  only, where the pair, not its cascode, is the tight device.
- Fix: vcq over 8.6 kohm (XRcq L = 75 um): XMq1/XMq2 keep +0.01 to +0.06 V at the three
  fast, hot corners, the pair +0.22 V or more everywhere (0.27 V at ss_cold, 0.24 V at ss, -40 C with passives low)
  (`signoff sim crossings/crossings.toml dcplan --schematic` at six corners). ENC moved
  from 37.6 to 38.7 e at tt (vcq's own noise) and from 47.5 to 42.0 e at ff_hot (the
  pair's drains shielded again); both estimates from .noise, schematic,
  `signoff sim signoff/alfchargepreamp.toml enc --corner tt,ff_hot --schematic`.
- Left as it is: XMpc1, the cascode on the diode side of the lvt mirror, stays at -0.03 to
  -0.06 V at ff, 85 C. In this low-voltage cascode mirror V_SD(XMp1) + V_SD(XMpc1) =
  V_SG(XMp1), which at ff, 85 C (lvt) is smaller than both V_DSAT with margins; moving
  R_cp shifts the deficit onto XMp1. Its effect: the diode side's cascode loses its output
  resistance, which moves the mirror's ratio by a fraction of a percent, an input offset
  that the loop takes up; the output side's XMpc2 (0.36 V or more) sets the gain. Listed in
  doc/crossings.md with its figures.
