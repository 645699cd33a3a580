# Model records: ENC against C_det and peaking time, INL over the range

Run: `make model-records` on commit caa6a84, 2026-12-23 23:16 UTC, signoff 1.6c: `signoff sim signoff/alfchargepreamp.toml model --corner tt,ss_cold,ff_hot -j 2`, then model/records.py.

Model: model/csa_model.py with its parameters fitted at each corner by the model bench (model/bench.py: the extracted csa_core alone, and the schematic source_follower into the 1 m cable and the receiver). Transistors: the extracted csa_core alone in the model bench's core deck (ENC by measure/enc.py's CR-RC weighting; the peaking times from the bench's own core run, the detector capacitances from the same deck run again with C_det stepped). Every ENC is an estimate from .noise. The transistor figures are the core alone (the enc bench's whole IP reads 0.1-0.5 e more).

![ENC of the model and of the transistors](enc_model.png)

## Misses

None: every transistor point within 15 % of the model, every run gave its figures.

## Fitted parameters

e_n^2 = e_w^2 + A_f/f through C_t; the amplifier's own current i_a^2 = i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a/f), from the core's .noise at C_det 1 and 10 pF in one run (model/csa_model.py).

| corner | e_w [nV/rtHz] | A_f [V^2] | i_aw [fA/rtHz] | q_aw [e/rtHz] | B_a [C^2] | C_t [pF] | C_in [pF] | C_f [fF] | C_cal [fF] | A_0 [dB] | A_sf | G model [mV/fC] | INL model [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.507 | 1.07e-12 | 2.333 | 0.0162 | 7.75e-37 | 1.689 | 0.583 | 53.25 | 52.61 | 90.0 | 0.9190 | 17.243 | 0.083 |
| ss_cold | 2.059 | 8.15e-13 | 2.128 | 0.0165 | 7.31e-37 | 1.731 | 0.610 | 60.85 | 60.50 | 86.8 | 0.9347 | 15.340 | 0.052 |
| ff_hot | 2.917 | 1.32e-12 | 2.576 | 0.0159 | 1.01e-36 | 1.669 | 0.577 | 46.28 | 45.43 | 91.5 | 0.9039 | 19.514 | 0.115 |

## ENC against C_det at tau = 1 us

e rms, estimates from .noise; model and transistors (extracted csa_core), model less transistors in %.

| corner | 0.5 pF | 1 pF | 2 pF | 5 pF | 10 pF |
|---|---|---|---|---|---|
| tt | model 34.7 / transistors 34.7 (+0.1 %) | model 41.8 / transistors 41.9 (-0.3 %) | model 58.4 / transistors 58.6 (-0.3 %) | model 113.8 / transistors 113.1 (+0.6 %) | model 209.9 / transistors 205.1 (+2.3 %) |
| ss_cold | model 32.3 / transistors 32.2 (+0.3 %) | model 38.0 / transistors 38.1 (-0.2 %) | model 51.5 / transistors 51.6 (-0.3 %) | model 97.5 / transistors 96.9 (+0.5 %) | model 178.1 / transistors 174.4 (+2.1 %) |
| ff_hot | model 37.6 / transistors 37.7 (-0.3 %) | model 46.0 / transistors 46.2 (-0.4 %) | model 65.3 / transistors 65.5 (-0.3 %) | model 129.1 / transistors 128.1 (+0.7 %) | model 239.1 / transistors 233.2 (+2.5 %) |

## ENC against the peaking time at C_det = 1 pF

e rms, estimates from .noise; model and transistors (extracted csa_core), model less transistors in %.

| corner | 0.25 us | 1 us | 4 us | 10 us |
|---|---|---|---|---|
| tt | model 64.7 / transistors 63.9 (+1.3 %) | model 41.8 / transistors 41.9 (-0.3 %) | model 44.9 / transistors 44.9 (+0.1 %) | model 61.2 / transistors 60.6 (+1.1 %) |
| ss_cold | model 58.0 / transistors 57.4 (+1.0 %) | model 38.0 / transistors 38.1 (-0.2 %) | model 41.8 / transistors 41.8 (+0.0 %) | model 57.5 / transistors 57.3 (+0.5 %) |
| ff_hot | model 71.5 / transistors 70.6 (+1.3 %) | model 46.0 / transistors 46.2 (-0.4 %) | model 48.6 / transistors 48.6 (-0.0 %) | model 65.7 / transistors 64.9 (+1.3 %) |

## INL over 0-20 fC (model)

Residual of the far-end output from its least-squares line over 2-20 fC, in % of the line's 20 fC output, from the fitted DC transfers of the core and the follower (measure/linearity.py's definition; its inl_pct is the largest over 2-20 fC).

| corner | 0 fC | 2 fC | 4 fC | 6 fC | 8 fC | 10 fC | 12 fC | 14 fC | 16 fC | 18 fC | 20 fC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.157 | +0.083 | +0.025 | -0.016 | -0.042 | -0.054 | -0.052 | -0.037 | -0.011 | +0.027 | +0.076 |
| ss_cold | +0.101 | +0.052 | +0.015 | -0.011 | -0.027 | -0.033 | -0.031 | -0.021 | -0.004 | +0.017 | +0.044 |
| ff_hot | +0.222 | +0.115 | +0.034 | -0.023 | -0.059 | -0.074 | -0.071 | -0.050 | -0.014 | +0.038 | +0.103 |

## Where the model holds

The amplifier's input noise is two parts: e_n through C_t, which grows with C_det, and its own current i_a, which does not (the tail filter's resistors through the pair's C_gs, flat from a few kHz, and noise charge behind the amplifier's own capacitances at `in`, rising as f^2 from about 100 kHz). The bench separates them from two detector capacitances of one core run. Under about 1 kHz i_a falls (the tail filter's corner), which the model does not follow: it adds 2-3 % at 10 us.

Largest differences, model less transistors (estimates from .noise): tt: +2.3 % at 10 pF, 1 us; ss_cold: +2.1 % at 10 pF, 1 us; ff_hot: +2.5 % at 10 pF, 1 us.
