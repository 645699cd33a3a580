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
## Layout of csa_core (F11-F18)

## F12 — Switch devices drawn with their gates on the bulk
- Seen: `signoff extract signoff/csa_core.toml csa_core`: amp_out, rst, rst_b and byp
  shorted to vss (the substrate's net).
- Cause: for the 0.42-0.84 um switch and bypass devices the script leaves out the bottom
  poly contacts, and the kit's generator then moves the device off its cell's centre; the
  guard ring hugs so small a device that the gate's m2 bar, placed from the nominal centre,
  overlapped the m2 bar on the ring's strip.
- Fix: the gate height is taken from the drawn ring (the top contacts sit 0.51 um under its
  strip), and the bulk via sits 0.1 um over the strip, clear of the gate bar.

## F13 — DRC: metal3 too near the MIM capacitors (capm.11, capm.2b)
- Seen: `signoff run signoff/csa_core.toml --only drawn`: 12 KLayout and 38 Magic errors
  around Cc (31 x 31 um): a stub 1.3 um from the capm against 1.34 um.
- Cause: the pads were placed as if the generated MIM were centred on its cell's origin;
  the 31 um one is not, so the top-plate pad and its stub came 0.5 um closer than drawn.
- Fix: pads placed from the generated cell's extent (its bottom-plate metal3), the top-plate
  pad 2 um under the plate, and the plate kept 1.1 um wider in the map that the stubs avoid.

## F14 — DRC: 236 metal2 notches from via landings
- Seen: Magic met2.2 (spacing < 0.14 um) along the gate and ring bars.
- Cause: the kit's via1 draws 0.37 um of metal2 over bars drawn 0.36 um tall, leaving
  5 nm steps at every via.
- Fix: every via-carrying bar 0.38 um tall.

## F15 — DRC: p-diffusion more than 15 um from an n-tap (LU.3)
- Seen: Magic LU.3 at the middle of the 50 x 55 um input-pair well and along the 60 um
  fingers of the tail-filter MOS capacitor.
- Fix: n-tap strips between the pair's four rows, joined to its ring; the MOS capacitor
  drawn as four stacked 60/20 units of three 20 um fingers.

## F16 — LVS: snake resistors shorter than drawn
- Seen: a 0.35 um res_high_po drawn as 4 segments of 50 um extracted as L = 196.23 um
  against 200 um (1.9 %, outside LVS's 1 %).
- Cause: Magic's length of a snake is not nx * l: it takes a fixed amount off for the
  bends and ends (measured: 0p35 -3.77 um at nx = 4 and -1.69 um at 20; 1p41 -1.59 um at 4
  and -3.45 at 6; 2p85 -5.91 um at 4).
- Fix: l chosen per resistor from those amounts so that the extracted length is the
  schematic's within 0.01 um; the LVS of the whole core matches.

## F17 — `in` routed in the capacitor channel: crossings and 105 fF to ground
- Seen: the extracted core (`signoff extract`): `in` in the channel's track order crossed
  the amp_out, rst and rst_b stubs of the switch and Cf; with `in` given its own track
  over row 4 instead, in-to-vss rose from 24 fF to 105 fF.
- Cause: that track sat over the tallest device of row 4 (the 100 um filter resistors),
  so the pair's four gate stubs were some 130 um long each.
- Fix: the `in` track just over the switch, Ccal and Cf, which reach it northwards; the
  pair's gate stubs rise through the empty part of row 4 over the pair block, each kept
  2 um from any other metal3. `in` now has 116 fF of wiring in all (31 fF to vss, 40 fF
  to tail, 23 fF to d1; `signoff extract`, final layout); it crosses
  amp_out nowhere, rst and rst_b only over the switch devices themselves (their own gate
  bars, about 1.1 fF each), and in the channel only the pair's own tracks.

## F18 — Charge gain under 15 mV/fC at ss_cold on the extracted core (open)
- Seen: gain deck with its Ccal probe replaced by the element's value at the corner (the
  extracted netlist renames the element), `signoff sim`, samples 0, extracted core:
  16.69 mV/fC at tt against 17.26 on the schematic (no wire loads), and 14.75 mV/fC at
  ss_cold against the 15 limit. The leakage ramp at the far end falls 8 % at tt (0.186
  to 0.171 mV/us), so the feedback capacitance seen by `in` grew by about 4.5 fF.
- Cause: Magic extracts 2.6 fF between the plates of the kit's generated 5 um MIM beside
  the device itself (measured on the generated Cf cell alone: 2.59 fF), so Cf reads about
  55 fF and Ccal about 52.6 fF; the switch and the wiring add about 1 fF between `in`
  and amp_out (3.8 fF in all, `signoff extract`).
- Fix (not yet applied): draw Cf smaller by the extracted fringe (about 4.88 um for a
  3 % lower total) and re-centre the window over the corners on the extracted core, with
  the gain and linearity decks reading Ccal in a way that survives extraction.

## F19 — ENC over the 40 e stretch on the extracted core; bias lines beside n1
- Seen: core_enc (estimate from .noise) 36.8 e at tt on the schematic (no wire loads)
  against 40.2 e on the first extracted layout, 43.9 against 50.5 e at ff_hot; the whole
  IP's enc at tt 40.48 e on it, over the 40 e stretch row (the 80 e row holds at every
  corner). Grouping the extracted devices by their nets: the vcn source (XMbcn) gives
  20.9 e at ff_hot (14.2 e on the schematic), the pair 31 e, the resistors 22 e.
- Cause, in part: the m4 tracks of vcn, vcp and vbt ran beside n1, the first stage's
  high-impedance output (12 fF more from vcn to n1 than to x), and the spine kept the
  same order.
- Fix: n1 and x between vdd, amp_out and vss in both channels and in the spine, their
  stubs 1 um from others: vcn couples 18.8 and 19.1 fF to n1 and x (the cascodes' own
  overlap). core_enc is then 40.0 e at tt, 35.2 at ss_cold, 49.7 at ff_hot, and the whole
  IP's enc 40.26 e at tt, still over the stretch. The rest (the vcn source's noise reaching
  the output through the folding nodes, 14 e already on the schematic) is the amplifier's
  bias design, not the layout's.

## F20 — Filter bypass timers that nothing cleared
- Seen: powerup bench (benches/powerup.sp, tt, schematic) on commit 5267ea3, whose
  csa_amp and source_follower had their own bypass timers: after a 50 us power-off and a
  10 us ramp the csa_amp tail bypass opened 1.5 us after the supply was back, and held
  the tail 12.2 % off its settled value (follower 1.1 %, vcm 1.3 mV); a trim write never
  closed a bypass (the run has no `byp_close_us`). On the next tree (one `byp` from
  master_bias's vcm timer, cleared only by the start-up kick) the bypass opened 3.5 us
  after the supply returned and a trim write again left it open.
- Cause: each timer capacitor was cleared only by a start-up event (or never); a supply
  that collapses leaves it at 0.3-0.5 V (junction clamp), a slow ramp starts it at about
  1 V, and a trim write does not touch it.
- Fix: one timer in master_bias (subcircuit master_bias_valid), held at 0 while any of
  three conditions is false: supply above 3*vref = 1.5 V (divider against vref), fb
  within n*V_T*ln2 (18-28 mV) of vref, no trim write (each pin against a copy delayed
  ~0.2 us). Its current is a unit copy of the pass device. The CI case (10 us ramp, 50 us
  off, 10 us ramp, then a one-LSB trim write) now gives at tt: bypass open 13.5 us after
  the last ramp starts, closed 0.02 us after the write and open again 4.2 us later; tail
  0.055 %, follower 0.064 %, vcm 0.077 mV; at most 0.075 %, 0.085 % and 0.077 mV over the
  three corners (schematic, `make powerup`: doc/powerup.md).
- A first trim-write detector with a 60 ns delay (R_d 280 kOhm, C_d 0.2 pF) gave a pulse
  that a 35 ns time step stepped over: Ct was left at 0.67 V and the bypass opened again
  0.4 us after the write. The delay is now R_d 560 kOhm into 0.4 pF (pulse 0.15-0.3 us),
  and the bench's write has a PWL corner, so the simulator steps onto it.

## F21 — Master current 43 % low at 1.5 V at ss_cold (trim DAC headroom)
- Seen: powerup bench, 1 ms ramp at ss_cold: the bypass opened at vdd = 1.51 V with imon
  at 5.9 uA (10.0 final) and fb already regulated (0.4999 V); tail and follower errors
  34 % once the supply reached 1.62 V.
- Cause: the DAC's nfet switches (gate at vdd, source at the summing node s = 0.76 V at
  ss/-40C) need vdd - s above their body-effected threshold; below vdd = 1.6 V the unit
  sources fall into triode (.op sweep of master_bias at ss_cold: imon 3.5 / 5.7 / 8.6 /
  10.0 uA at 1.45 / 1.5 / 1.55 / 1.6 V). The regulation check cannot see it: the loop
  regulates, the DAC after it does not deliver.
- Fix: the summing diode, its sink and the start-up sense are nfet_01v8_lvt: s = 0.65 V,
  imon 9.71 / 9.92 / 9.97 / 10.03 uA at 1.45 / 1.5 / 1.55 / 1.62 V (same sweep).

## F22 — Tail bypass too weak at ff_hot
- Seen: `make powerup`, 1 us ramp at ff_hot: the bypass opened 5.4 us after the ramp
  started with vbtf 1.1 mV behind vbt, about 1 % of the tail current, decaying with the
  filter (the bench then read 1.28 %: its replica gates, fed straight from ideal sources, also
  carried the integration's ringing; they are now fed through 10 kOhm).
- Cause: the bypass nfet (W=0.42 L=0.15) sees vbt at 1.0 V, so little overdrive with its
  body at vss; its on-resistance with the 40 pF gate capacitor was still a few us.
- Fix: both filter bypasses (csa_amp XMfb, source_follower XMfb) W=2: tail 0.13 %,
  follower 0.08 % in `make powerup` (doc/powerup.md).

## F23 — Slow ramps at ss_cold: the tail bias still moves after the bypass opens
- Seen: `make powerup` (doc/powerup.md): at ss_cold the tail ends 2.06 % off with a
  200 us ramp and 4.60 % with 1 ms (limit 1 %); every other ramp and corner under
  0.31 %. The bypass opens at vdd = 1.51 V while the supply still rises to 1.62 V.
- Cause: csa_amp's tail-bias generator is not final under the corner's own supply: XMbt
  (20 uA over 13 kOhm) has V_DS 0.05 V at 1.51 V and 0.15 V at 1.62 V, so the diode's
  V_SG moves 2-3 mV after the opening; the filter holds the old value and lets it go with
  its ~200 us time constant (the tail, near triode there, turns 3 mV into 4.6 %).
- Attempts (scratch decks or a branch; none landed):
  1. Less degeneration on XMbt (6.5 and 3.25 kOhm): V_SG still moves 3.3-3.7 mV and the
     tail spreads 0.83-1.18 mA over the corners. Rejected.
  2. A lower diode density (XMtb W 33.4): 1.4 mV of movement left, tail twice as wide.
     Rejected.
  3. A level-shifted diode (430 kOhm, 0.6 uA): 0.5 mV of movement, 1 ms ramp 0.11 %; but
     after a 1 us ramp vbt does not come down in time (100 %). Rejected.
  4. As 3, with a short across the shift while byp is high and an RC-delayed filter
     release: 1 ms ramp 0.73 %, but after a 1 us ramp the bypass never closes. Rejected.
  5. As 3 and 4 with a fast-close, slow-open bypass gate, drawn in csa_core (481 x 249
     um): extracted core, `signoff sim signoff/alfchargepreamp.toml powerup --corner
     ss_cold --at tr=200u,1m --at toff=0 --at tw=0`: tail 0.55 / 0.75 %, rows met; but the
     function bench at ss_cold gains a power-up drift error (-1.68 mV). Not landed.
  6. (landed) The bias-valid condition's supply trip raised from 1.5 V to 1.575 V
     (divider 3.15:1) with the supply comparator's pair and mirror at four times their
     area, so that the trip's spread stays under the lowest supply: 30 mismatch samples
     trip at 1.565-1.594 V, sigma 7.9 mV (15.5 mV with the old sizes at the same trip);
     `signoff sim crossings/crossings.toml supply_trip --corner C --samples 30` at tt,
     ss_cold and ff_hot. `signoff sim signoff/alfchargepreamp.toml powerup --corner
     ss_cold,ff_hot,tt --at tr=200u,1m --at toff=0 --at tw=0`, tail error, before (df76b12)
     / after (the circuit of 6d6222a; `make powerup` on 88f8fc1 reads the same): ss_cold 1 ms 4.15 / 0.23 %; tt 200 us 1.19 / 0.90 %, 1 ms 0.92 / 0.82 %;
     ff_hot 200 us 1.99 / 1.70 %, 1 ms 1.25 / 1.18 %. Function (0 errors, byp margin
     0.58 us), startup (4.67 us) and the powerup CI case met at ss_cold.
- Cause left at ff_hot: past the trip the supply still rises (to 1.98 V) after the bypass
  opens, and the generator's V_SG follows it (about 5 mV a volt). A condition that waits
  for the supply to stop rising (a slope detector: a capacitor from vdd into a diode, its
  current mirrored against a reference) cannot release faster than n V_T / S_th, about
  40 us for a threshold slope of 1 V/ms; the channel would be ready some 40 us later after
  every power-up, and the function bench's schedule would move by as much. Not tried.
- Open: listed (`powerup-slow-ramp`). `make powerup` on 88f8fc1 (doc/powerup.md): ff_hot
  1.61 / 1.70 / 1.18 % with 100 us / 200 us / 1 ms; tt and ss_cold within 0.90 % at every
  ramp.

## F24 — Comparator trip points and hysteresis spread with mismatch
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
- Not landed at first: with the mended cell the stability bench has no operating point at
  ss_cold (F25), before and after that bench's own fix, so the cell is back at the first
  cut, with `mult` on its groups of copies (a correction of its mismatch draw only); the
  R4 rows that miss are listed in signoff/pending with their figures. The mended cell's
  sizes are the ones above; every other bench ran with it at the three corners (function
  0 errors, full-scale margin 93.4 / 147.6 / 24.1 mV at tt / ss_cold / ff_hot).
- Checked again at ss_cold (`signoff sim ... comparator --corner ss_cold --samples 10`,
  schematic): all five rows met (`above` asserting -3.5 to +12.2 mV, release at most
  8.9 mV, catch down to -7.3 mV, hysteresis 4.5-16.1 / 6.2-13.0 mV). Found on the way: in
  the decided state at ss_cold the 12 uA side's load (16/2) needs V_SG = 1.33 V, which
  leaves its cascode V_DS = 0.10 V (b = 0.29 V, f2 = 0.19 V: triode); the trips, near
  balance, are not affected. Loads 32/2 (the first cut's current density, the same current
  error as 16/2) would give the headroom back; not characterised, as they did not help the
  stability bench either (F25).
- Landed: ip/window_comparator.spice carries the mended sizes: pair 80/2 (nf = 8), loads,
  cross devices (16.64/2) and copies at 16/2, tail 8 uA, sinks 12 uA, cascodes 8/0.5, the
  bias branches at 4 uA (cascode-bias resistor two 85 kOhm in parallel), the second
  stage's nfet mirror 4/1; ib stays 10 uA (master_bias unchanged), every ratio is taken in
  the cell. Comparator bench, schematic, 10 fixed-seed samples
  (`signoff sim signoff/alfchargepreamp.toml comparator --corner C --samples 10`), at
  tt / ss_cold / ff_hot: `above` asserting +1.27 to +10.0 / +1.37 to +12.2 / +1.05 to
  +9.10 mV from vth_hi (rows -14 to 20); `below` releasing at most 8.93 / 9.31 / 8.39 mV
  over vth_lo (row 10) and asserting down to -10.5 / -11.0 / -9.92 mV (row -20);
  hysteresis 6.06-14.7 / 6.25-17.7 / 6.01-13.4 mV (`above`) and 6.19-10.9 / 5.73-11.1 /
  6.20-10.3 mV (`below`) (rows 1 to 30); input range up to 1.165 / 0.81 / 1.50 V at the
  lowest sample; delay 201-517 / 203-776 / 191-436 ns. Whole IP with the core extracted
  (`signoff sim signoff/alfchargepreamp.toml BENCH --corner C`): `function` 0 errors at tt and ss_cold, full-scale margin 80.0 / 136.1 / 10.6 mV
  (tt / ss_cold / ff_hot); at ff_hot 1 error, the power-up drift of 1.13 mV, which the
  first cut gives too (F28); `power` 5.196 mW at tt (row 8 mW; the two cells draw about
  2 x 50 uA, 2 x 20 uA more than the first cut); `loopstep` 70.6 / 72.6 / 68.7 deg
  (overshoot 1.13 / 0.36 / 2.18 %; the first cut at ff_hot 71.6 deg, 0.71 %). The larger pair
  loads amp_out more: at ff_hot the 20 fC step overshoots 16 mV against 7 mV
  with the first cut, so the full-scale margin falls from 19.9 to 10.6 mV (`function
  --corner ff_hot`, both cells). Loads 32/2 (copies 32/2, cross 33.28/2), same three
  comparator runs: every row met, but the hysteresis wider (7.3-18.5 mV) and `below`
  releasing up to 9.44 / 9.84 / 8.88 mV, 0.16 mV under its bound at ss_cold, with delays
  up to 1.43 us: not taken. The stability bench as it stands (`signoff sim ... stability
  --corner tt`) with the landed cell: its .op runs failed gmin and source stepping and
  fell to the pseudo-transient, which found the operating point (amp_out 0.298 V open,
  0.259 V closed); csa / reset-closed / bias margins 72.1 / 58.5 / 70.4 deg. ss_cold not
  run again (F25).

## F25 — Stability bench without an operating point at ss_cold
- Seen: `signoff sim signoff/alfchargepreamp.toml stability --corner ss_cold` once the loop
  copies were trimmed (code 20): the `.op` runs failed gmin and source stepping, the
  pseudo-transient left the reset-open copies railed (amp_out 12-13 mV), and the run gave
  no margin. Later, with the planted R_s fault, the follower's .op fell back at tt and
  ff_hot, so signoff did not count the catch.
- Cause: a folded amplifier whose input starts at 0 V has a second, railed state where the
  pseudo-transient lands; the 1 Gohm (later 100 Mohm) DC hold gives Newton almost nothing
  to pull `in` to amp_out; with four circuits in one deck, one stepping schedule serves
  all, so whether the joint .op converges changes with any cell (each circuit alone
  converged by true gmin stepping). A seeded copy kept from the trim's trials could also
  converge with vcm's pseudo-resistor chain unsettled (vcm 0.2499 V on vcmr 0.2800 V).
- Tried without success: nodesets of in and amp_out, of the comparators' latches; more
  gmin and source steps; itl1 1000; a 1 MH hold; rshunt; gmin 1e-10 for the follower; a
  supply sweep as continuation; a power-up transient as seed (2.5 min for 20 us).
- Fix: each loop in a deck of its own (benches/stability_open.sp, stability_closed.sp,
  stability_bias.sp, run by measure/stability.py), with a fourth deck
  (benches/stability_follow.sp: the reset-open copy held by 1 ohm, a unity follower with
  the same DC point) that writes its operating point as the nodesets of the reset-open
  deck, which seeds the reset-closed one; the follower starts from the harness's settled
  IP at its own corner (F29, F32); the copies after it take its trim word; each deck's
  marked .op and its ac analyses' .op must not fall back, and vcm must sit within 1 mV of
  vcmr; a failed rung runs again rebuilt or kept.
- Run: CI run of commit 55d45b0: margins 66.65-67.89 / 52.63-60.82 / 67.84-72.15 deg
  (reset open / reset closed / bias loop) at the three corners; the planted R_s fault is
  caught (earlier CI run of 42f005b: -10.12 / 1.79 / -22.65 deg at tt / ss_cold / ff_hot).

## F26 — Function bench: the staircase crossed vth_hi one step early on the extracted core
- Seen: `signoff sim signoff/alfchargepreamp.toml function --corner tt` with the extracted
  core: 3 errors (an extra reset at 48.6 us, the 48 us step read at -73.5 mV/fC, no reset
  for the 50 us step).
- Cause: the staircase of 0.1 V steps moves amp_out by 0.1 V x Ccal/Cf. On the schematic
  that was 95 mV (50/52.4 fF): five steps left amp_out 23 mV under vth_hi. On the extracted
  core both capacitors carry about 2.6 fF more between their plates and Cf is drawn smaller
  (Ccal 52.5 fF, Cf about 53 fF), so a step is 99 mV and the fifth one already reached
  vth_hi.
- Fix: steps of 0.09 V (4.5 fC nominal): 89 mV a step, five steps 0.06 V under vth_hi and
  six 0.03 V over; 0 errors at tt (same command).

## F27 — Function bench: the trim search on its copy read imon 20 % low at ff_hot
- Seen: `signoff sim signoff/alfchargepreamp.toml function --corner ff_hot`: trim_code 19,
  imon 12.59 uA in the transient (target 10 uA; the trim bench picks 12 there), then
  1.05 mV of power-up drift (limit 1 mV). With the check that trim_search.sp now makes at
  the chosen word, the run stops: "vimon is 25.9 % from 10 uA".
- Cause: found by trying, not explained: in measure/function_trim.py's copy of the deck,
  whose supply is `DC {vdd} pwl(0 0 5u {vdd})`, the search's .op runs read imon lower than
  a later .op at the same word. The same copy with the supply written `Vdd vdd 0 {vdd}`
  picks code 12 (10.16 uA) in 60 s (ngspice on the run's own trim_run.sp).
- Fix: the copy holds the supply at its DC value (its waveform is not used by .op runs).
  trim_search.sp also gained a warm-up .op and a check at the chosen word (every imon
  within 4 % of 10 uA, or the run stops), so that a misled search can't pass silently.
  The powerup bench (the same kind of supply, its search in its own deck) picked 12 at
  ff_hot with the check in place.
- The startup bench had the same supply (`DC {vdd} PWL(0 0 10u {vdd})`) and its search
  picked a word 5.1 % off at ff_hot, which the check stopped. Its supply is now a plain DC
  source for the search's .op runs, and the ramp is put on it by `alter @vdd[pwl]` just
  before the transient: trim code 12, startup 0.97 us at ff_hot (`signoff sim
  signoff/alfchargepreamp.toml startup --corner ff_hot`).

## F28 — CI over its two hours: every bench on 527 extracted fingers
- Seen: `.ci/run` did not finish in 7200 s; the models configuration's spec step alone
  took 5476 s, and the powerup bench at tt ran over its 10 minutes (three times).
- Cause: Magic extracts each gate of a multi-finger transistor as a device of its own:
  build/extracted/csa_core.spice holds 527 MOSFETs where the schematic has 43, and every
  bench that simulates the extracted core solved five to ten times more devices.
- Fix: `make extract` runs signoff's extraction and then layout/merge_fingers.py, which
  writes each group of parallel fingers (one model, gate, bulk, length and finger width,
  the same pair of drain and source nodes) back as one device with nf fingers, junction
  areas and perimeters summed on the node each finger's diffusion joins; every capacitor
  and resistor that Magic extracted is kept. 527 fingers become 32 devices. The gain
  bench at tt on both netlists: 17.2969 mV/fC on each; wall time 6 min 07 s unmerged,
  1 min 53 s merged (`signoff sim signoff/alfchargepreamp.toml gain --corner tt`).
  Tests: tests/test_merge_fingers.py.

## F29 — Operating points on the unsettled filter nodes: railed vcm, wrong figures
- Seen: in the models configuration on the merged extraction (a `make signoff` run, shared
  cores), enc at ss_cold stopped on its own check ("amplifier output op 0.01255 V is
  267.4 mV from its baseline"), rise at ss_cold read 157 ns (then 204 ns, limit 100), the
  powerup bench's trim check at ss_cold found imon 464 % off, and the reset bench at one
  mismatch sample started its second case 41 mV under vth_hi. The logs show each .op
  failing Newton, gmin and source stepping and falling back to ngspice's pseudo-transient.
- Cause: the IP's .op has nodes that hang on very small conductances: vcm behind its
  5-15 Gohm R_f chain (more at -40 C) and csa_amp's filtered tail bias vbtf. Newton fails
  from a cold start at ss_cold (on the schematic core as well: ngspice on an .op-only
  deck, code 20, amp_out 0.606 V), and the pseudo-transient stops with them unsettled:
  vcm, and amp_out and `in` that follow it, at 0.53-0.61 V (ss_cold, code 20). A chain of
  trial .op runs (the trim search) made it worse: the .op after them fell back where a
  fresh .op of the same circuit converged.
- Tried: a hand-written nodeset of in, amp_out, vcm, vcm's chain and csa_amp's tail bias
  (the fresh .op then converged at tt, ss_cold and ff_hot with the first-cut comparator,
  but fell back at tt with the mended one); the same with master_bias's fb and vg (the .op
  at tt fell back); ngspice's `optran` with a longer pseudo-transient (200 us: vcm still
  0.536 V at ss_cold, the supplies being at full value from t = 0) and with its supply
  ramp (vcm 0.27997 V, right, but every .op after such a fallback read all nodes at 0 V:
  the ramp's source factor is left behind, so it is not used).
- Fix: the first guesses are the IP's own settled state. `make nodeset` runs
  benches/nodeset_dump.sp at tt (code 16, reset closed, extracted core): the supply
  ramps from 0 in 10 us, the IP powers up as in use and by 80 us has settled (amp_out
  0.28069 V, vcm 0.28084 V on vcmr 0.28003 V, imon 10.094 uA); benches/gen_nodeset.py
  writes every node of the IP at that point into benches/include/nodeset_op.sp (generated
  and committed; tests/test_gen_nodeset.py), which the harness includes. The trim search
  ends with `reset`, so the analysis starts from a fresh circuit at the chosen code (a
  device's threshold at a mismatch sample read the same before and after it). Runs after
  the fix (`signoff sim signoff/alfchargepreamp.toml BENCH --corner C`, extracted core):
  enc at ss_cold 38.20 e rms (amp_out 0.27993 V with the reset open, 0.27999 V closed),
  power at tt 5.196 mW, the reset bench at ss_cold, powerup at tt, all met.
- Not resolved for the stability bench: its loop copies carry no harness nodesets, and with
  the mended comparator of F24 the reset-open copy's .op after the trim search falls back
  at tt and ss_cold (amp_out railed at 1.62 V at ss_cold) whether the copy is rebuilt by
  `reset` or kept as the trials left it, and with the same filter-node nodesets on the
  copy; ff_hot converges (`signoff sim signoff/alfchargepreamp.toml stability --corner C`).
  The stability decks keep their circuit (tr_keep_circuit); the three rows are listed.
  Resolved in F25 (its last item): the reset-open deck is seeded from the operating point
  of the same copy held by 1 ohm.
  Later (F25): the charge-loop decks no longer keep their circuit; they are rebuilt at the
  follower's trim word, and a point with vcm off vcmr fails the run.

## F30 — Function bench at ff_hot: power-up drift over 1 mV
- Seen: `signoff sim signoff/alfchargepreamp.toml function --corner ff_hot` (extracted
  core, code 12): 1 error, amp_out drifting 1.13 mV beyond the leakage ramp in the 10 us
  after the power-up reset opens (limit 1 mV); tt 0.28 mV, ss_cold 0.02 mV. At ss, 1.62 V,
  -40 C, passives low (`make crossings`): 2.96 mV.
- Cause (hand copies of the run's deck, `.op` copies of its circuit): 0.24 mV is the
  bench's ramp taken at 52.4 fF where the loop sees 46.5 fF; 0.61 mV is 2.85 pA of
  junction leakage out of `in` at 85 C (the switch nfet's and its dummy's n+ to vss, a
  third of it gmin, a third the extraction's lumped diffusion area), a constant of the
  circuit; 0.33 mV is the tail-filter bypass's charge on vbtf (1.86 fF of byp wiring beside
  it), settling with 0.16 ms. At the crossing, master_bias's bypass timer ended before the
  master current had settled (F35).
- Tried: the nfets' bulk on amp_out (0.19 mV; not usable, it forward-biases `in` at full
  scale); a W 1 dummy on vbtf (DRC spacing errors in Magic's deck); the dummy over-sized
  (the settle ran the other way, 0.656 mV).
- Fix: the byp stubs drawn away from vbtf and a W 0.84 dummy on vbtf driven by a minimum
  inverter (layout/csa_core.tcl, ip/csa_amp.spice); the timer of F35.
- Run: CI run of commit 55d45b0, function: drift 0.128 / -0.114 / 0.756 mV at tt /
  ss_cold / ff_hot, 0 errors; `make crossings` of 6fa5444: at most 0.795 mV at the five
  crossings, 0 errors.

## F31 — Reset pedestal not resolved at the default tolerances; unsettled .op at mismatch samples
- Seen: `signoff sim signoff/alfchargepreamp.toml reset --corner ff_hot` (extracted core):
  the case past vth_hi read a 33.2 mV pedestal (limit 20) where the 10 fC case read
  0.37 mV from the same closed level; with `--samples 10` at tt three samples read
  21.7-41.8 mV and one gave no figure (its baseline .op 26 mV from the main run's).
- Cause: numerical. At the default chgtol (1e-14 C, 10 fC) the time-step control does not
  resolve the 0.6 fC that the opening switch leaves: the same deck read -37 to +12.7 mV
  with the step and integration method, and +13.6 mV in both cases at reltol 1e-4, abstol
  1e-14, vntol 1e-7, chgtol 1e-17 and at ten times tighter. The bench's second baseline
  came from a separate .op that could fall back to the pseudo-transient; and the first
  guesses (benches/include/nodeset_op.sp) held the trim bits' nodes at code 16, so at
  code 15 they steered Newton to the wrong logic state and the .op fell back.
- Fix: benches/reset.sp runs both transients at the tight tolerances on a rebuilt circuit
  from the same .op, takes the second baseline from the probe run itself, and quits when
  the two closed levels differ by 0.05 mV; measure/reset.py fails a run whose marked .op
  fell back; benches/gen_nodeset.py writes the bit-following nodes from the harness's bit
  parameters (tests in tests/test_measure.py, tests/test_gen_nodeset.py).
- Run: CI run of commit 55d45b0: reset_pedestal 5.26 / 8.93 / 12.81 mV at ss_cold / tt /
  ff_hot, 10 samples at tt 5.58-12.08 mV, every sample a figure. The resolved pedestal,
  about 9 mV at tt, is a net 0.5 fC left on `in` by the switch nfet beyond what its
  half-size dummy takes up; a slightly larger dummy or timed gate edges would reduce it
  (not tried).

## F32 — Plain Newton never converged at ss_cold and ff_hot: first guesses from tt
- Seen: in every bench's log on the extracted core (CI run of 7b1b952 and crossings of
  4ca6271) each .op started "dynamic gmin stepping", i.e. Newton from the harness's
  nodesets failed, at tt as well; at ff_hot and the crossings gmin and source stepping
  failed in turn and the pseudo-transient left the unsettled points of F29 (the enc bench's
  reset-open .op at 0.878 V at ff, 1.98 V, 85 C, passives high).
- Found (`ngspice -b` on .op-only copies of the runs' decks with signoff's .spiceinit):
  with nodesets of every node taken from a converged .op at the same corner and code,
  plain Newton converges in one .op (tt, ss_cold, ff_hot); with tt's nodesets at ss_cold it
  does not, nor with the corner's own point from an 80 us power-up: there the
  pseudo-resistor chain's inner nodes (rf1-rf11, 67 mV over vcmr at -40 C), its gate gpr
  (10 mV low), the comparators' inner node n7 (65 mV) and the bias-valid timer's tm (at the
  tt supply, 1.8 V) were still off their DC values.  With gpr alone put right, gmin
  stepping converged where the pseudo-transient had railed vcm at 0.566 V.  The csa_amp
  alone in a unity follower, and the core with ideal bias sources, also need gmin
  stepping from a cold start, but converge by plain Newton from their own nodesets.
- Fix: `make nodeset` runs benches/nodeset_dump.sp at tt, ss_cold and ff_hot, each after
  its own trim search (codes 16, 20, 12) and for 3 ms, and benches/gen_nodeset.py writes
  one value a node that picks the corner by the supply, `{vdd < 1.71 ? v_ss : vdd < 1.89 ?
  v_tt : v_ff}` (an `.if (vdd < 1.71)` block in the included file left the kit's own
  parameters undefined).  Crossings take the values of the corner with their supply.
  Plain Newton then converged in the same .op-only copies at all three corners, and in
  `signoff sim signoff/alfchargepreamp.toml enc --corner C` every .op after the trim
  search converged by plain Newton at ss_cold and ff_hot (the trial .op runs of the search
  itself still fall back sometimes: they read imon only).
- Found on the way: ngspice ignores a plain `.nodeset` on a node the netlist lacks, but
  stops with ".nodeset syntax error" on one whose value is an expression (it skips one
  token of the substituted value and reads the number as a node).  So the file is
  included by each deck on the extracted core after the harness, not by the harness
  (benches/dcplan.sp runs on the schematic core), it no longer carries schematic aliases,
  the dump deck itself takes no nodesets, and after any change of the circuit or layout
  `make nodeset` must run again before the benches.
- The powerup bench's supply was written `DC {vdd} PWL(...)`: with the per-corner guesses
  every trial .op of its trim search at ff_hot fell back to the pseudo-transient, which
  runs the waveform from 0 V, and the search's check stopped the run (imon 15.5 % off;
  `signoff sim signoff/alfchargepreamp.toml powerup --corner ff_hot`).  As in the startup
  bench (F27) the supply is now a plain DC source for the search and its waveform is put
  on by `alter @vdd[pwl]` before the transient: trim code 12, tail 0.0091 %, follower
  0.059 %, vcm 0.026 mV at ff_hot (the same command, 207 s).

## F33 — DC plan's full-scale point past the plan where res_high_po is high
- Seen: `make crossings` of 4ca6271 (dcplan, schematic): at ss, 1.62 V, 85 C, passives
  high the sinks csa_sink_s1/s2 (-0.047/-0.049 V) and the follower's source (-0.075 V) in
  triode at full scale, with amp_out at 1.060 V.
- Cause: the bench, not the circuit: its full-scale point drew a fixed 0.44 uA out of `in`,
  so amp_out = vcm + 0.44 uA x R_s, and R_s (1 Mohm of res_high_po) is high there; the
  plan's full scale is vcm + 0.44 V, about 0.72 V.
- Fix: benches/gen_dcplan.py takes a trial .op at 0.44 uA, scales the current to put
  amp_out 0.44 V over the baseline, and prints it (dc_full_current_a). `signoff sim
  crossings/crossings.toml dcplan --corner ss_hot_phigh --schematic`: 0.387 uA, amp_out
  0.7199 V, every device saturated at full scale (sinks +0.075/+0.078 V, follower source
  +0.32 V); at the baseline the pc1 cascode keeps +0.103 V there.

## F36 — No ENC and no phase margin at two crossings: pseudo-transient points, not DC states
- Seen: `make crossings` of 4ca6271 (doc/crossings.md): enc at ff, 1.98 V, 85 C, passives
  high refused its figure, the reset-open .op at amp_out 0.8784 V with `in` at 0.27956 V
  against a baseline of 0.27955 V (0.0099 V, `in` 0.578 V, at ff, 1.98 V, -40 C, passives
  low); with the per-corner first guesses of F32 (before their regeneration in be5d15f)
  0.8827 V. The stability bench at ss, 1.62 V, 85 C, passives high gave no margin: its
  follower deck's .op fell back to the pseudo-transient.
- Found, enc (`ngspice -b` on copies of the deck of `signoff sim crossings/crossings.toml
  enc --corner ff_hot_phigh -j 1` with signoff's .spiceinit, extracted core, code 21 set,
  no trim search): 60 pA through the 10 GOhm hold into `in` is not a leakage.
  - The reset-open .op converges to amp_out 0.29398 V, `in` 0.279564 V, by plain Newton
    from the committed guesses and from those of d25e2ce, by true gmin stepping from none:
    the hold carries 1.4417 pA.
  - `in` and amp_out held by sources at that point: the source on `in` gives 1.4419 pA,
    the same. Out of `in`: the input-side nfet dummy's junctions 1.547 pA (drain 0.285,
    source 1.262), the switch nfet's drain junction 0.463 pA; into `in`: the pfet dummy's
    junctions 0.445 pA and the switch pfet's drain 0.112 pA (their n-well is amp_out); the
    pair's gate none (igs, igd, igb 0); Dleak -9.990 pA against Ican's 10 pA; gmin 1e-15 S,
    0.3 fA a junction.
  - Held at amp_out 0.8827 V (`in` 0.279564 V): `in` gives up 0.038 pA, not 60 pA; the
    pfet junctions, now 0.6 V reverse, push 1.92 pA into it. Every current that grows
    with amp_out flows into `in`, so the circuit has one DC point, near 0.294 V.
  - Cause: ngspice's pseudo-transient fallback runs 10 us (optran 100n 10u), and the
    hold's time constant is 10 GOhm x Cf, 0.6 ms with the MIM high: its point is a moment
    of a transient, Cf discharging 60 fF x 1 V/ms = 60 pA through the hold. Forced
    (`optran 0 0 0 100n 10u 0` before the reset-open .op): amp_out 0.0174 V, `in`
    0.358 V, the kind of the -40 C crossing's point; run for 5 ms (`optran 0 0 0 1u 5m
    0`): amp_out 0.2899 V, `in` 0.2752 V, vcm 0.2757 V on its chain, 4 mV from the DC
    point and inside the bench's 50 mV check. So the failure was numerical, a fallback
    of the .op (the circuit and guesses of that run), and the check could also pass one.
- Found, stability: that crossing run predates 412a2d4 and 353441a (F25: the follower
  seeded from the harness's settled IP, read at its supply). `signoff sim
  crossings/crossings.toml stability --corner ss_hot_phigh -j 1` on 803682f: every .op
  after the search by true gmin stepping, no fallback, rung 1 throughout, codes 21,
  amp_out 0.28007 / 0.2801 / 0.27992 V (follower / reset-open / reset-closed), vcm within
  0.000005 mV of vcmr; margins 66.78 / 58.23 / 73.99 deg (crossovers 15.81 / 16.08 MHz /
  603 kHz), schematic copies of the loop, 25 s. Nothing changed for it.
- Fix (enc): benches/enc.sp echoes a mark, enc_meas_op, after its baseline .op, and
  measure/enc.py fails a run whose log (run.log) shows the pseudo-transient after it: the
  reset-open .op and those that .noise and .ac solve for themselves must be Newton's, gmin
  or source stepping included. Before the mark the trim search's .op runs read imon only,
  and the baseline (reset closed) is the 50 mV check's reference; a first cut with the
  mark before it failed ff, 1.98 V, -40 C, passives low, whose baseline .op fell back
  (0.279755 V) while the reset-open .op, by true gmin stepping, read 0.279683 V. The
  50 mV check stays. Tests in tests/test_measure.py.
- Considered, not done: first guesses picked by temperature and passive corner as well
  as by the supply. A .nodeset value cannot read the temperature (ngspice 45: "Undefined
  parameter [temper]"); the res corner can be read from the kit's
  sw_sky130_fd_pr__res_high_po_rs; a crossing's own `params` cannot be defaulted for the
  locked corners, since a `.param` after signoff's header overrides it (the last one
  wins); `$temp` is readable in a .control block, but picking there needs `alterparam`
  and a `reset` in every deck on the extracted core. With the committed guesses every .op
  that a figure uses converges without them at the crossings run below.
- Runs with the fix (`signoff sim crossings/crossings.toml BENCH --corner C -j 1` on
  803682f with this change, extracted core; every .op after the mark Newton's; ENC an
  estimate from .noise): enc at ff_hot_phigh 47.97 e rms (code 21, amp_out 0.27957 V
  closed, 0.29398 V open; 130 s), ss_hot_phigh 48.01 e rms (code 21, 0.27991 /
  0.29433 V), ff_cold_plow 36.37 e rms (code 10, 0.27975 / 0.27968 V; its baseline .op
  fell back), tt 42.01 e rms (code 16, 0.27985 / 0.2798 V), ff_hot 46.43 e rms (code 12,
  0.27949 / 0.2939 V), ss_cold 38.21 e rms (code 20, 0.28002 / 0.27993 V, no fallback
  at all). Stability, unchanged: tt 67.84 / 58.00 / 70.47 deg (codes 16),
  ff_hot 67.14 / 53.18 / 72.15 deg (codes 12), rung 1 throughout. tt, ff_hot,
  ff_hot_phigh and ss_hot_phigh ran with the first cut's mark (before the baseline: the
  stricter check), ff_cold_plow and ss_cold with the landed one. The rows crossing-enc-op
  and crossing-stability-op leave signoff/pending; doc/crossings.md keeps the run of
  4ca6271 until `make crossings` runs again. Not run: the crossings ss_cold_plow and
  ff_hot_lowv of enc, `make crossings`.

## F37 — Reset bench without a figure at ff, 1.62 V, 85 C, passives low: ss_cold's first guesses
- Seen: `signoff sim crossings/crossings.toml reset --corner ff_hot_lowv -j 1` on 8843019
  (extracted core): measure/reset.py refused the run, the trim search's check .op found
  only by the pseudo-transient; 10 of the nominal run's 26 .op runs fell back (every trial
  of the search, the check, the ac probe's). Its first mismatch sample (the file picked
  the same guesses) had no fallback and read a pedestal of 8.69 mV; the run was stopped
  in the second sample.
- Cause: nodeset_op.sp picked its values by the supply alone, so this ff, 85 C crossing at
  1.62 V took ss_cold's point (ss, -40 C). Found on .op-only copies of that run's deck
  (header, harness, code 12 set, no trim search; `ngspice -b` with signoff's .spiceinit):
  with the committed guesses gmin and source stepping failed and the pseudo-transient
  took 22 s; with ff_hot's guesses (ff, 1.98 V, 85 C) the same; with the crossing's own
  point (`signoff sim crossings/crossings.toml nodeset_dump --corner ff_hot_lowv -j 1`,
  4 min 13 s, code 12) plain Newton converged at once (1.1 s), amp_out 0.27951 V, vcm
  0.28003 V on vcmr. So process and supply both matter.
- The kit tells the process and the resistor corner apart in parameters that a .nodeset
  expression can read: sw_tox_lv_corner (4.000 / 4.148 / 4.300 nm at ff / tt / ss) and
  sw_sky130_fd_pr__res_high_po_rs (277 / 325 / 370 ohm/sq at res low / nom / high; its
  `+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)` adds nothing: the nominal of the
  gauss is 0, and signoff's headers set MC_PR_SWITCH=0 in mismatch runs as well). Read
  back through resistors of those values in the header of a mismatch sample at
  ff_hot_lowv: 4000 (x1e12) and 277, and a nested pick in a .nodeset evaluated without
  an error. The temperature it cannot read (ngspice 45: "Undefined parameter [temper]"),
  and of the eight corners two pairs differ by the temperature alone: ss_cold and
  ss_hot_phigh (ss, 1.62 V, res high), ff_hot and ff_cold_plow (ff, 1.98 V, res low).
  On the same kind of .op-only copies, ss_cold's guesses at ss_hot_phigh (code 21) and
  ff_hot's at ff_cold_plow (code 10) converged by true gmin stepping (2.9 s, 4.1 s),
  not by plain Newton, and not by the pseudo-transient.
- Fix: `make nodeset` dumps six corners, one at each process, supply and resistor corner
  of the eight (tt, ss_cold, ff_hot, ss_cold_plow, ff_hot_lowv, ff_hot_phigh; the
  Makefile's NODESET_CORNERS), three at a time; benches/gen_nodeset.py reads each run's
  process and resistor corner from the kit files its run.sp includes, and writes one
  value a node that picks by sw_tox_lv_corner, then vdd, then
  sw_sky130_fd_pr__res_high_po_rs, edges midway between the dumped levels; a cell of
  that grid without a dump of its own takes, of its process, the nearest supply, then the
  nearest sheet value, then the lower of each (listed in the file's header; tested in
  tests/test_gen_nodeset.py). Two dumps with the same key fail the generator, so
  ss_hot_phigh and ff_cold_plow keep the point of ss_cold and ff_hot. measure/stability.py,
  which seeds its loop copies from the file, evaluates the same chain with the kit's
  values read from $SIGNOFF_HEADER.
- Considered, not done: a pick by temperature through a `.param` that the trim search sets
  from `$temp` (alterparam) before its `reset`; only the .op runs after that reset would
  see it, and a deck without the file or without the search would have to define it.
- Runs with the fix (this change; extracted core, other blocks schematic; `--samples 0`,
  as `make crossings` runs them): `make nodeset` 8 min 12 s (six dumps, -j 3; codes 16,
  20, 12, 11, 12, 21 at tt, ss_cold, ff_hot, ss_cold_plow, ff_hot_lowv, ff_hot_phigh;
  three dumps took 4-5 min before). `signoff sim crossings/crossings.toml reset --corner C
  -j 1 --samples 0`: ff_hot_lowv settle 0.0184 us, pedestal 8.449 mV, code 12 (4 min 20 s);
  tt 0.0171 us, 9.551 mV, code 16 (2 min 34 s); ss_cold 0.0084 us, 5.485 mV, code 20
  (2 min 13 s). In all three the check .op after the search, the probe's and the main
  transient's .op converged by plain Newton; the trials of the search still fall back at
  ff_hot_lowv (5 of 7: they run at other codes than the dump's). The ac probe's .op
  (benches/include/ccal_probe.sp, not judged) fell back at tt and took true gmin stepping
  at ff_hot_lowv. `signoff sim crossings/crossings.toml enc --corner ff_hot_phigh -j 1
  --samples 0`: every .op after the trim code plain Newton, 48.02 e rms (an estimate from
  .noise; code 21, amp_out 0.27957 V closed, 0.29398 V open; 1 min 51 s). .op-only copies
  with the generated file: plain Newton at ff_hot_lowv, ss_cold_plow and ff_hot_phigh
  (1.0-1.1 s), true gmin stepping at ss_hot_phigh and ff_cold_plow (5.0 s, 4.4 s).
  `signoff sim crossings/crossings.toml stability --corner ff_hot_lowv -j 1 --samples 0`
  (schematic loop copies, seeded through measure/stability.py's new pick: the follower's
  xl.xamp.vbtf 0.6504 V, this crossing's dump, not ss_cold's 0.4114 V): 68.16 / 53.49 /
  72.18 deg (follower / reset-closed / bias loop rows), 9 s. The
  row crossing-reset-op leaves signoff/pending; doc/crossings.md keeps the run of
  803682f until `make crossings` runs again. Not run: the reset bench's ten mismatch
  samples at ff_hot_lowv, the other benches at the new guesses, `make crossings`.

## F34 — lvt cascode mirror's diode-side cascode in triode at the fast, hot crossings
- Seen: `signoff sim crossings/crossings.toml dcplan --corner X --schematic -j 1` (tree
  of 803682f): XMpc1 (csa_mcasc_pc1) at V_DS - V_DSAT -0.107 V at ff, 1.98 V, 85 C,
  passives high, -0.025 V at ff_hot and +0.000 V at ff, 1.62 V, 85 C, passives low (the
  remainder of F11).
- Cause: on the diode side V_SD(XMp1) + V_SD(XMpc1) = V_SG(XMp1), 0.43-0.45 V at ff,
  85 C, and V_DSAT(XMp1) 0.18-0.19 V plus V_DSAT(XMpc1) 0.19-0.21 V (160/0.5, in moderate
  inversion: BSIM's V_DSAT keeps about 2 kT/q over V_gsteff) left 0.05-0.07 V for both
  margins.  V_SD(XMp1) was 10 uA x R_cp (30 kohm of res_high_po): it followed the resistor
  corner (0.26 V passives low, 0.33 V high, at ff, 85 C), not the devices.
- Fix: the cascodes 480/0.5 (V_DSAT 0.11-0.12 V at ff, 85 C), and vcp from a replica of
  the diode side at 1/20 of its current in place of XRcp: XMdcp copies a cascode (24/0.5),
  XMtcp a mirror device (L = 1) with its gate on vcp, so it works in triode and sets V_SD
  of the mirror devices from their own characteristics.  Its width (5.5 um, 1/2.2 of the
  W/L share) balances the mirror devices at ss, -40 C (branch 0.21 mA) against the
  cascode at ff, 85 C (0.14 mA): 4.5 um left XMpc1 +0.026 V at ff_hot, 6 um the mirror
  devices +0.037 V at ss_cold (scratch copies of the dcplan deck).  Drawn in
  layout/csa_core.tcl (Rcp removed, Mdcp and Mtcp in row 3, pcp on bus 2, Mbcn's
  footprint 6 um for its stubs); `signoff run signoff/csa_core.toml -j 2`: SIGNOFF PASS
  (DRC 0, LVS match, core_enc 45.99 e rms at ff_hot, 37.96-45.99 over the three corners,
  an estimate from .noise), 373.7 x 244.4 um.
- DC plan, smaller of base and full, before / after (same command, schematic):

  | device | tt | ss_cold | ff_hot | ss_cold_plow | ff_hot_lowv | ff_hot_phigh | ss_hot_phigh | ff_cold_plow |
  |---|---|---|---|---|---|---|---|---|
  | mirror_p1 | +0.142 / +0.072 | +0.176 / +0.046 | +0.096 / +0.087 | +0.099 / +0.049 | +0.069 / +0.066 | +0.153 / +0.084 | +0.170 / +0.068 | +0.107 / +0.069 |
  | mirror_p2 | +0.158 / +0.086 | +0.175 / +0.045 | +0.139 / +0.123 | +0.098 / +0.048 | +0.094 / +0.086 | +0.221 / +0.120 | +0.181 / +0.077 | +0.127 / +0.088 |
  | mcasc_pc1 | +0.173 / +0.297 | +0.396 / +0.571 | -0.025 / +0.051 | +0.476 / +0.568 | +0.000 / +0.073 | -0.107 / +0.054 | +0.103 / +0.266 | +0.274 / +0.358 |
  | mcasc_pc2 | +0.560 / +0.677 | +0.367 / +0.535 | +0.753 / +0.820 | +0.445 / +0.534 | +0.411 / +0.479 | +0.672 / +0.824 | +0.320 / +0.476 | +0.812 / +0.888 |
  | casc_c1 | +0.676 / +0.672 | +0.305 / +0.298 | +1.049 / +1.048 | +0.408 / +0.404 | +0.705 / +0.704 | +0.927 / +0.924 | +0.442 / +0.437 | +0.917 / +0.915 |

  After, every listed device is saturated at the eight corners; the smallest margin is
  +0.04 V or more except the pair cascodes XMq1/XMq2 at ff, 1.98 V, 85 C, passives high:
  +0.001/+0.009 V, as before (vcq is 50 uA into res_high_po, F11; not changed here).
- On the extracted core after `make nodeset` (`signoff sim signoff/alfchargepreamp.toml
  BENCH --corner C -j 1`): enc at tt 42.028 e rms (42.006 before; an estimate from .noise),
  gain at tt 17.3027 mV/fC, csa_stability 66.65 deg, csa_reset_stability 52.63 deg,
  bias_stability 72.15 deg at ff_hot (67.14, 53.18, 72.15 in the CI run of 42f005b),
  csa_step_stability (loopstep) 67.69 deg at ff_hot (68.49), rise
  at ss_cold 44.51 ns (44.55); charge_gain_mismatch at tt 17.259-17.317 mV/fC.
- Found on the way: a scratch copy of the dcplan deck at ss_hot_phigh (the same netlist)
  fell back to the pseudo-transient at its baseline .op and read the sinks at -0.077 V,
  with vbtf 28 mV off vbt (unsettled, F29); the signoff run of the same circuit converged
  (sinks +0.078 V).  The DC plan on the schematic takes no first guesses.

## F35 — Bias-valid timer whose length followed R_ref and the MIM corner
- Seen: function bench (extracted core, trimmed) with the timer of F30 (a unit copy of vg,
  I_ref/32, into XCt, a 2.62 pF MIM, up to the first inverter's threshold): at ss, 1.62 V,
  85 C, passives high byp fell at 15.51 us, 0.51 us after rst_n is released at 15 us.
  Hand copies of the startup deck with the function bench's supply (0 to vdd in 5 us, no
  uic, trimmed, more nodes written out; build/ only), same timer: byp fell 3.87 us after
  the timer started at ss/-40C/passives low and 7.19 us at ss/85C/passives high (tt 5.89,
  ss_cold 6.44, ff_hot 5.10, ff/85C/1.62V/passives low 4.21), at ss_cold at 14.84 us and
  at ss/85C/passives high at 15.72 us, both under 1 us before the release.
- Cause: the timer's length is Ct*V_trip/I with I = vref/(32*R_ref) (untrimmed) and Ct a
  MIM: both passives move it the same way at the crossings (1.86x from passives low to
  high), and V_trip is an inverter's, ~vdd/2. What it waits for does not spread so: in the
  same copies imon is within 0.1 % and csa_amp's vbt within 0.2 mV of their final values
  2.4-3.5 us after the timer starts, at 9.5 (tt), 11.9 (ss_cold), 8.4 (ff_hot), 10.6
  (ss/-40C/low), 10.9 (ss/85C/high) and 9.7 us (ff/85C/1.62V/low). So byp must fall 4.0 to
  5.5 us after the timer starts at every one of the six (0.5 us past those settles, 1 us
  before the release); the old timer spanned 3.9-7.2 us.
- Fix (ip/master_bias.spice): the timer's current is a 1/32 copy of one trimmed output
  (pfet_01v8_lvt W 1.25 L 8 with a W 0.63 L 1 cascode on vp/vpc, in the core, which gains
  the port itm as master_bias_core_it; master_bias_core keeps its old ports for the
  stability bench's loop copy, the copy's drain on vss); Ct is 440 um2 of pfet gate to
  vdd, inverted over the whole charge; the threshold is vref in a 5-transistor comparator
  built as the supply comparator (pull-up default: timer running, byp high, with no
  bias), and two inverters drive byp. The length is Ct*vref/I_trim plus the comparator's
  delay: the trim takes out R_ref, the gate oxide does not follow the MIM corner and vref
  not the supply. Same hand copies: with 360 um2 the timer ran 3.65-3.96 us at the six
  corners; with 440 um2 4.57 (ss_cold), 4.80 (ss/85C/high), 4.58 (ss/-40C/low), 4.73
  (tt), 4.65 (ff_hot), 4.40 us (ff/85C/1.62V/low): 1.09x, byp 1.07-2.40 us after vbt is
  within 0.2 mV and 1.9-4.8 us before the release. `make nodeset` rerun (by hand with -j 2,
  the same two commands).
- Runs on this tree (extracted core, trimmed, `signoff sim ... --corner X -j 1`; byp_fall_us
  is a figure the function deck now prints, byp's fall from the start of the ramp):
  - function (signoff/alfchargepreamp.toml at tt, ss_cold, ff_hot; crossings/crossings.toml
    at the crossings): drift_mv 0.138 (tt), -0.115 (ss_cold), 0.748 (ff_hot), 0.440
    (ss_cold_plow), 0.134 (ss_hot_phigh), 0.791 (ff_hot_lowv), limit 1 mV; errors 0 at
    each; byp_fall_us 11.12, 12.89, 10.12, 11.75, 13.10, 10.78 (release at 15 us).
  - startup at tt / ss_cold: startup_us 0 / 1.20 (limit 20), byp_open_us 3.19 / 5.52 (6.03 /
    7.61 before), vcm_settle_us 2.30 / 3.43, vcm_hold_mv 0.090 / -0.036.
  - powerup, CI case (10 us ramp, 50 us off, 10 us ramp, one-LSB write), tt / ss_cold: tail
    0.056 / 0.026 % (limit 1), follower 0.082 / 0.086 % (1), vcm 0.106 / 0.044 mV (1),
    amp_out 0.2798-0.2799 / 0.2800 V (0.22-0.78), byp_close_us 0.098 / 0.163 (limit 1; 0.028
    / 0.045 before: the clear now reaches byp through the comparator), bypass open 13.79 /
    14.47 us after the last ramp starts and again 5.03 / 4.93 us after the write.
  - powerup, slow ramps at ss_cold (`signoff sim signoff/alfchargepreamp.toml powerup
    --corner ss_cold --at tr=200u,1m --at toff=0 --at tw=0 -j 2`): tail 1.67 % and 4.16 %
    (limit 1; 2.06 and 4.60 % with the old timer), follower 0.43 / 0.64 %, vcm 0.25 / 0.41
    mV, amp_out 0.2793-0.2803 V; byp falls 191.0 / 932.6 us after the ramp starts, at vdd
    = 1.55 / 1.51 V. The timer still starts once the supply passes 1.5 V, and csa_amp's
    tail bias still moves up to 1.62 V (F23): the row powerup-slow-ramp-ss_cold stays
    open; its fix is csa_amp's. (The sweep has no trim write, so no byp_close_us, and
    signoff marks those rows as failed for these two cases.) doc/powerup.md not
    regenerated (the whole `make powerup` not run).
  Not run: the stability bench (master_bias_core's loop is the one it had; the copy of an
  output adds 10 um2 of gate to the 1900 um2 on vp; a hand `.op` of master_bias_ota +
  master_bias_core at tt, code 16, reads imon 10.094 uA, as before), trim, and ff_hot_phigh,
  ff_cold_plow. pytest: 247 passed.

## F38 — Stability bench without its bias loop after the timer's change; ff, -40 C crossing unsettled
- Seen: `make crossings` of 6fa5444: the stability bench gave no figure at any crossing,
  "unknown subckt ... master_bias_core" in stability_bias.log. The timer of F35 moved the
  core to master_bias_core_it and kept master_bias_core as a wrapper for the bench's copy,
  but signoff's netlist (cells.spice) holds only the cells that the listed blocks use, and
  nothing used the wrapper. Fix (d61f11b): benches/stability_bias.sp instantiates
  master_bias_core_it with the timer's current pin on ground, the wrapper is gone;
  `signoff sim signoff/alfchargepreamp.toml stability --corner tt`: 57.09 deg (reset
  closed), 70.47 deg (bias loop), 10 s; rerun at the five crossings, doc/crossings.md.
- Seen in the same run: at ff, 1.98 V, -40 C, passives low the .op runs after the trim
  search fall back to the pseudo-transient (enc, reset, stability's follower; the loop
  step reads from an unsettled point, 54.1 deg; the schematic DC plan's baseline with
  amp_out at 0.2447 V). The crossing takes ff_hot's first guesses (F37: the two differ
  by the temperature only); at the run of 803682f, with the earlier circuit and the same
  guesses, it converged. Not mended: listed (`crossing-ff_cold_plow-op`). Next: a
  temperature level in the pick of benches/gen_nodeset.py, set by `alterparam` from
  `$temp` before the trim search's final `reset` (a small ngspice 45 deck with
  `.temp 85` echoed $temp as 85 and took `alterparam tc=$temp` and `reset` without error;
  that a .nodeset value on tc follows it was not checked).
- Seen in the CI run of a39f7ca (fresh clone): the startup bench at tt stopped at 0.1 ns,
  "Timestep too small", at the source of the new 480 um mirror cascode. Its transient ran
  with `uic` and, as F35's runs had noticed (the timer node at 1.75 V at t = 0), started
  from the first guesses of nodeset_op.sp on a supply at 0 V, not from 0 as its header
  said. Fix: no `uic`; the transient's own initial solution has the ramp at 0 V and every
  node near 0 (its log). `signoff sim signoff/alfchargepreamp.toml startup --corner C -j 1`:
  startup_us 2.45 / 5.12 / 0.99 us at tt / ss_cold / ff_hot (limit 20; the earlier 0 / 1.2 us came from the
  settled start), byp_open_us 6.73 / 9.12 / 4.03 us.
- Left: benches/power.sp and benches/powerup.sp also run `tran ... uic` with the first
  guesses included, so they too start from those values on a supply at 0 V (their headers
  say from 0); listed (`bench-uic-start`); not changed or rerun at this stop.

## F39 — Model: the series noise referred through a source at vcm reads C_t 27 % low
- Seen: first cut of the model bench (`signoff sim signoff/alfchargepreamp.toml model
  --corner tt`, extracted core, commit 7672606): 1 V AC in series with vcm at the core's
  pin gives a noise gain of 23.3 at 100 kHz, so C_t = 23.3 x C_f = 1.24 pF; the nodal
  equation at `in` of the current-driven .ac gives C_t = 1.689 pF (C_t/C_f = 31.7), and the
  same deck with C_det at 0.5, 1, 2, 5 and 10 pF (`make model-records` on cbcb8c7) shows
  the nodal fit's C_t less C_det at 0.687-0.690 pF at every C_det and the amplifier's
  input noise current growing as C_det + 0.71-0.73 pF (100 kHz to 3 MHz).
- Cause: with vcm driven, the tail follows the non-inverting input and the pair's C_gs
  puts charge into `in`: a source at vcm does not see the noise gain C_t/C_f of this pair.
- Fix: e_n = i_n / (2 pi f C_t), with C_t from the nodal fit (model/csa_model.py,
  fit_capacitances); the vcm-side gain is printed beside ct_over_cf (noise_gain_vcm) and
  not used.

## F40 — Model ENC away from 1 pF and 1 us: up to 35 % from the transistors
- Seen: `make model-records` on commit cbcb8c7 (estimates from .noise, extracted core): at
  1 us the model read +15.5 to +35.5 % over the transistors at 2-10 pF and -8.4 to -9.6 %
  at 0.5 pF; at 1 pF -21.0 to -23.2 % under them at 10 us and -9.0 to -9.4 % at 4 us; at
  the row's point (1 pF, 1 us) +4.0 to +4.1 %.
- Cause: the model put all of the amplifier's noise into a series voltage through C_t
  (F39). Part of it enters `in` as a current that does not grow with C_det: flat at
  2.2-2.8 fA/rtHz from 3 to 30 kHz (the tail filter's resistors move the tail, the pair's
  C_gs carries it in) and rising as f^2 from about 100 kHz (noise charge behind the
  amplifier's own capacitances at `in`). Lumped into e_n at 1 pF, it grew with C_det in the
  model, and its flat part became an e_n^2 falling as 1/f^2, which the 1/f term of the fit
  could not follow at long peaking times.
- Fix: a parallel term of the amplifier's own, i_a^2 = i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a/f),
  with its closed forms (model/csa_model.py); the bench runs the core's .noise and .ac a
  second time with C_det at 10 pF in the same deck and separates e_n (grows with C_t) from
  i_a (does not) at each frequency (model/bench.py). The series 1/f term fell by half
  (A_f 2.46e-12 to 1.07e-12 V^2 at tt).
- Run: `make model-records MODEL_JOBS=2` on commit caa6a84 (doc/model_records.md,
  estimates from .noise): the model's ENC within -0.4 to +2.5 % of the transistors' at
  every point and corner (largest +2.1 / +2.3 / +2.5 % at 10 pF, 1 us, at ss_cold / tt /
  ff_hot); the row's point 0.18-0.41 %.

## F41 — Model bench without a figure at ss_cold and ff_hot
- Seen: first runs of commit 7672606 (`signoff sim signoff/alfchargepreamp.toml model
  --corner C`): at ss_cold "follower DC transfer: fit residual 0.189 mV over 0.1 mV" (a
  polynomial of degree 7 over 0.10-0.95 V); at ff_hot "amp_out 0.180-0.779 V does not span
  0.194-0.794 V" (the core's DC sweep).
- Cause: at ss_cold the follower's 1 mA source leaves saturation above an input of 0.8 V
  (far-end slope 0.93 at 0.8 V, 0.80 at 0.9 V, 0.61 at 0.95 V); at ff_hot the reset-open
  amp_out sits 14 mV over the reset-closed baseline (junction leakage at 85 C through the
  10 Gohm holder), and the span asked of the sweep followed it, while the sweep's points,
  set by a current through 10 Mohm, do not.
- Fix: the follower fitted over 0.15-0.80 V (full scale at the low-Cf corner is 0.72 V;
  residual 5.5 uV at ss_cold); the core's sweep must cover 0.05 V under to 0.45 V over the
  reset-open amp_out and is fitted over all its points. enc_error_pct 4.05 / 3.98 / 4.04 %
  at tt / ss_cold / ff_hot.

## F42 — Model tests: a capacitance 3 % off passed its comparison
- Seen: while tests/test_model.py was written, a synthetic core built with C_t 1.7 pF read
  back 1.753 pF (its capacitance to ground written as C_t, C_f counted twice), and
  `ct == pytest.approx(CT, rel=1e-4)` passed; the e_w comparison after it failed.
- Cause: pytest.approx adds an absolute tolerance of 1e-12 by default, more than any
  capacitance or noise density of the model.
- Fix: tests/test_model.py compares by relative error alone (abs=0) everywhere, and the
  synthetic core puts C_t less C_f to ground. The other test files' approximate comparisons
  were read: their values are 1e-8 or larger (seconds, volts), where the default adds under
  1e-4 of the value.
## F47 — 108 routing violations on the final database of a clean route
- Seen: the first run of flow/run.sh (stock flow of 0 drc_route_violations, NUM_CORES=2):
  `drt::check_drc` on 6_final.odb in the report's session gave 108 violations (60 shorts,
  26 min-area, 20 metal spacing, 2 NS metal), on met1 and met2, between signal nets,
  the clock leaves and VDD/VSS. The same call in a session that only read the database
  gave 0 on 5_2_route.odb, 5_3_fillcell.odb and 6_final.odb alike.
- Cause: the report ran `extract_parasitics` (OpenRCX) before `drt::check_drc`; a
  session of read_db, extract_parasitics, drt::check_drc gives the 108 again. The
  extraction changes what the router's checker reads of the wires; the layout is clean.
- Fix: flow/report.tcl checks routing DRC and antennas right after reading the database,
  before the extraction. `signoff sim signoff/alfchargepreamp.toml flow --corner tt`:
  drc_final_violations = 0, drc_route_violations = 0, antenna_violations = 0.

## F48 — A clock on a port that does not exist passes the whole stock flow
- Seen: a copy of flow/ and rtl/ under /tmp with `create_clock ... [get_ports clkx]` in
  the SDC (a deliberate test of the script, not committed): the stock flow ran to
  6_final.odb without an error, with `[WARNING STA-0366] port 'clkx' not found` only;
  the report's setup slack was still finite (the set_max_delay bounds of the asynchronous
  inputs are timed without a clock) and only the hold slack came out as 1e39.
- Cause: ORFS reads the SDC with warnings for names that match nothing, and OpenSTA
  times path-delay bounds from unclocked ports.
- Fix: flow/report.tcl stops on a slack whose magnitude is over 1e6 (no path timed), and
  flow/run.sh refuses a corner whose report log has an error or any `[WARNING STA-` line,
  or whose `check_setup -verbose` report is not empty (that run's listed clk without an
  input delay and 15 unclocked register pins). The same copy rerun: exit 1 at the slow
  corner's report, no figure printed. The clean run's logs have no such line.

## F49 — The trim search's trial .op runs fell back: first guesses against the trial word
- Seen: signoff noted "an operating point converged only by ngspice's transient fallback"
  in nine benches of a CI run (enc, gain, linearity, rise, reset, power, startup, loopstep,
  powerup). Op-only copies of each bench's deck (signoff's run.sp, transients cut to 2 ns,
  `ngspice -b` with signoff's .spiceinit) at tt, ss_cold, ff_hot on 55d45b0: 2-6 fallbacks
  a run at tt and ff_hot, none at ss_cold, every one a trial .op of the trim search (at tt
  the trials at codes 12 and 15; at ff_hot nearly all); 19-256 s a deck. The power bench at
  ff_hot went further: its supply is `DC {vdd} PWL(...)`, the fallbacks ran the ramp from
  0 V, the search picked code 16 and its check stopped the run (imon 15.5 % off).
- Cause: benches/include/nodeset_op.sp gave the 35 nodes that follow a trim bit (the DAC's
  unit drains u0-u4, the trim-write detector's td, tdb, tb, wr, wf, xrd.rb) guesses of the
  bits of `code`, read once with the deck, while each trial sets its word by `alter` of the
  bit sources' gains. At a tt trial of code 15 (`code` 16), plain Newton (`optran 1 0 0`):
  converged with all 35 guesses at code 15, or with none of them; failed with only u0 at
  vdd (its switch on at 15: the held node drives the summing diode) or only bit 0's
  detector at its 0 state (it reads a trim write, which clears the bias-valid timer); u4 or
  bit 4's detector wrong the other way converged. With the fallback turned off
  (`optran 1 1 1 0 10u 0`) ngspice's dump after the failed gmin and source stepping marks
  the bias-valid timer as unsolved: tm (a 0.31 uA source into the timer's gate, its only
  DC paths three off clears), its source x_itm, its comparator kt, kd, ko, xt, the
  regulation comparator's xr, and byp with what it drives (csa_amp's bypb, amp_out).
- Fix (bench): benches/gen_nodeset.py leaves the 35 nodes out (Newton finds them from the
  bits); nodeset_op.sp regenerated from six fresh dumps (the other 196 nodes' values
  unchanged to 0.1 mV). The same op-only copies: no fallback in any of the 27 (gmin
  stepping for the Ccal probe's .op in gain, linearity and reset at tt and ff_hot, and for
  startup's .op at 0 V at tt), 2-14 s a deck; power at ff_hot code 12. Every post whose figure
  starts from an .op now refuses a fallback point after the trim search's mark
  trim_word_op (measure/mlib.py check_no_fallback; measure/opcheck.py for the decks
  without a post). Runs: doc/review.md, R10.

## F51 — Mismatch samples without a figure: the Ccal probe's operating point
- Seen: CI run of a8e6166: with every post refusing a pseudo-transient point after the
  trim search's mark (F49), gain and reset give no figure at tt samples 4, 7 and 8, and on
  the follower fault's patched copy the gain bench at tt gives none, so signoff does not
  count that catch (the fault reads 13.64 mV/fC at ss_cold, under the 15 mV/fC limit).
  CI run of 08b813d (the kit cells as their extracted layout): samples 2, 4, 7, 8 and 10;
  the patched copy's gain bench at tt now gives a figure and the catch counts.
- Cause: benches/include/ccal_probe.sp runs an `.op` with `in` on a 1e15-ohm hold after
  the check .op; at those samples it fails gmin and source stepping and falls back. Taken
  from the check .op's solution instead (tried on the gain bench, `signoff sim
  signoff/alfchargepreamp.toml gain --corner tt`, not landed), the `.ac`'s own .op with
  `in` held through 1 ohm falls back at the same three samples.
- Fix: none landed; listed in signoff/pending. Next: the probe's hold of `in` at AC only
  (1 ohm in series with 1 mF, so that the charge loop keeps its DC point), which converged
  by Newton at a gain mismatch sample in a branch run (Ccal within 0.015 %), to be run on
  every bench that includes the probe.

## F52 — Reset pedestal over 20 mV at ff, 1.98 V, -40 C, passives low with the extracted kit cells
- Seen: a whole-channel transient at that crossing outside the project's benches (trimmed
  code 10, 10 fC step on `cal` held through a 500 ns reset, read as the reset bench reads
  it, no slow tail): 20.8 mV against the 20 mV limit (the same run at ss_cold: 6.05 mV,
  the reset bench's 6.04). The reset bench itself there, `signoff sim
  crossings/crossings.toml reset --corner ff_cold_plow --samples 0` on 911884e, gives no
  figure: an operating point after trim_word_op falls back to the pseudo-transient (F37).
- Cause: that crossing already gave the largest pedestal with the plain cell netlists
  (15.57 mV, `make crossings` of 6d72ba9); the extracted inv_1 and buf_1 drive the switch
  and its dummies with their junction and wiring capacitance, and the corners read 1.15-1.36
  times as much (CI runs of 08b813d and 3544578); not traced at the crossing.
- Fix: none yet; outside the signed-off corners; listed in signoff/pending.
