# Model records: ENC against C_det and peaking time, INL over the range

Run: `make model-records` on commit 55d45b0, 2026-12-23 23:10 UTC, signoff 1.6c: `signoff sim signoff/alfchargepreamp.toml model --corner tt,ss_cold,ff_hot -j 3`, then model/records.py.

Model: model/csa_model.py with its parameters fitted at each corner by the model bench (model/bench.py: the extracted csa_core alone, and the schematic source_follower into the 1 m cable and the receiver). Transistors: the extracted csa_core alone in the model bench's core deck (ENC by measure/enc.py's CR-RC weighting; the peaking times from the bench's own core run, the detector capacitances from the same deck run again with C_det stepped). Every ENC is an estimate from .noise. The transistor figures are the core alone (the enc bench's whole IP reads 0.1-0.5 e more).

![ENC of the model and of the transistors](enc_model.png)

## Misses

- tt, C_det = 2 pF: model 68.2 e against transistors 58.6 e (+16.4 %, over 15 %), estimates from .noise
- tt, C_det = 5 pF: model 142.9 e against transistors 113.1 e (+26.3 %, over 15 %), estimates from .noise
- tt, C_det = 10 pF: model 267.9 e against transistors 205.1 e (+30.6 %, over 15 %), estimates from .noise
- tt, tau = 10 us: model 47.3 e against transistors 60.6 e (-21.8 %, over 15 %), estimates from .noise
- ss_cold, C_det = 2 pF: model 61.1 e against transistors 51.6 e (+18.3 %, over 15 %), estimates from .noise
- ss_cold, C_det = 5 pF: model 126.6 e against transistors 96.9 e (+30.6 %, over 15 %), estimates from .noise
- ss_cold, C_det = 10 pF: model 236.4 e against transistors 174.4 e (+35.5 %, over 15 %), estimates from .noise
- ss_cold, tau = 10 us: model 45.2 e against transistors 57.3 e (-21.0 %, over 15 %), estimates from .noise
- ff_hot, C_det = 2 pF: model 75.6 e against transistors 65.5 e (+15.5 %, over 15 %), estimates from .noise
- ff_hot, C_det = 5 pF: model 159.4 e against transistors 128.1 e (+24.4 %, over 15 %), estimates from .noise
- ff_hot, C_det = 10 pF: model 299.5 e against transistors 233.2 e (+28.4 %, over 15 %), estimates from .noise
- ff_hot, tau = 10 us: model 49.9 e against transistors 64.9 e (-23.2 %, over 15 %), estimates from .noise

## Fitted parameters

| corner | e_w [nV/rtHz] | A_f [V^2] | C_t [pF] | C_in [pF] | C_f [fF] | C_cal [fF] | A_0 [dB] | A_sf | G model [mV/fC] | INL model [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.753 | 2.46e-12 | 1.689 | 0.583 | 53.25 | 52.61 | 90.0 | 0.9190 | 17.243 | 0.083 |
| ss_cold | 2.402 | 1.92e-12 | 1.731 | 0.610 | 60.85 | 60.50 | 86.8 | 0.9347 | 15.340 | 0.052 |
| ff_hot | 3.082 | 3.1e-12 | 1.669 | 0.577 | 46.28 | 45.43 | 91.5 | 0.9039 | 19.514 | 0.115 |

## ENC against C_det at tau = 1 us

e rms, estimates from .noise; model and transistors (extracted csa_core), model less transistors in %.

| corner | 0.5 pF | 1 pF | 2 pF | 5 pF | 10 pF |
|---|---|---|---|---|---|
| tt | model 31.7 / transistors 34.7 (-8.7 %) | model 43.6 / transistors 41.9 (+4.1 %) | model 68.2 / transistors 58.6 (+16.4 %) | model 142.9 / transistors 113.1 (+26.3 %) | model 267.9 / transistors 205.1 (+30.6 %) |
| ss_cold | model 29.1 / transistors 32.2 (-9.6 %) | model 39.6 / transistors 38.1 (+4.0 %) | model 61.1 / transistors 51.6 (+18.3 %) | model 126.6 / transistors 96.9 (+30.6 %) | model 236.4 / transistors 174.4 (+35.5 %) |
| ff_hot | model 34.5 / transistors 37.7 (-8.4 %) | model 48.0 / transistors 46.2 (+4.0 %) | model 75.6 / transistors 65.5 (+15.5 %) | model 159.4 / transistors 128.1 (+24.4 %) | model 299.5 / transistors 233.2 (+28.4 %) |

## ENC against the peaking time at C_det = 1 pF

e rms, estimates from .noise; model and transistors (extracted csa_core), model less transistors in %.

| corner | 0.25 us | 1 us | 4 us | 10 us |
|---|---|---|---|---|
| tt | model 64.4 / transistors 63.9 (+0.9 %) | model 43.6 / transistors 41.9 (+4.1 %) | model 40.8 / transistors 44.9 (-9.0 %) | model 47.3 / transistors 60.6 (-21.8 %) |
| ss_cold | model 57.9 / transistors 57.4 (+0.8 %) | model 39.6 / transistors 38.1 (+4.0 %) | model 38.0 / transistors 41.8 (-9.0 %) | model 45.2 / transistors 57.3 (-21.0 %) |
| ff_hot | model 71.2 / transistors 70.6 (+0.9 %) | model 48.0 / transistors 46.2 (+4.0 %) | model 44.0 / transistors 48.6 (-9.4 %) | model 49.9 / transistors 64.9 (-23.2 %) |

## INL over 0-20 fC (model)

Residual of the far-end output from its least-squares line over 2-20 fC, in % of the line's 20 fC output, from the fitted DC transfers of the core and the follower (measure/linearity.py's definition; its inl_pct is the largest over 2-20 fC).

| corner | 0 fC | 2 fC | 4 fC | 6 fC | 8 fC | 10 fC | 12 fC | 14 fC | 16 fC | 18 fC | 20 fC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.157 | +0.083 | +0.025 | -0.016 | -0.042 | -0.054 | -0.052 | -0.037 | -0.011 | +0.027 | +0.076 |
| ss_cold | +0.101 | +0.052 | +0.015 | -0.011 | -0.027 | -0.033 | -0.031 | -0.021 | -0.004 | +0.017 | +0.044 |
| ff_hot | +0.222 | +0.115 | +0.034 | -0.023 | -0.059 | -0.074 | -0.071 | -0.050 | -0.014 | +0.038 | +0.103 |

## Where the model holds

The model lumps all of the amplifier's noise into a series voltage referred through C_t at 1 pF (model/bench.py). Part of it does not scale with C_t: the tail filter's resistor noise, shaped 1/f^2 by its 40 pF and coupled into `in` through the tail, and a parallel-like rest of a few fA/rtHz. So at large C_det the model reads high, and at long peaking times, where that 1/f^2 part weighs most, it reads low; the tables above give by how much at each point.
