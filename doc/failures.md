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
