# Power-up bench: the output of 'make powerup'

csa_core is its extracted layout, the other blocks their schematics (the last line of each block below names the netlists used).
Run on 2026-12-24 00:23 UTC from commit 88f8fc1.
benches/powerup.sp through signoff sim; figures as the deck prints them; rows of
signoff/alfchargepreamp.toml (powerup_*). Exit status of the two commands: 1 (0: both passed).

## Ramps: tr = 1 us, 10 us, 100 us, 200 us, 1 ms; no power-off, no trim write

Row powerup_trim_close has no figure in these runs: they have no trim write.

```
signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot --at tr=1u,10u,100u,200u,1m --at toff=0 --at tw=0
powerup tt toff=0.0 tr=1u tw=0.0: trim_code=16, t_open1=6.1178e-06, tail1=0.0031965, sf1=0.002271, vcm1=0.00017146, amplo1=0.27983, amphi1=0.27984, byp_open_us=6.1178, tail_err_pct=0.31965, sf_err_pct=0.22709, vcm_err_mv=0.17146, amp_out_min_v=0.27983, amp_out_max_v=0.27984
powerup tt toff=0.0 tr=10u tw=0.0: trim_code=16, t_open1=1.3495e-05, tail1=0.0003217, sf1=0.00091542, vcm1=9.7656e-05, amplo1=0.27966, amphi1=0.27966, byp_open_us=13.495, tail_err_pct=0.03217, sf_err_pct=0.091542, vcm_err_mv=0.097656, amp_out_min_v=0.27966, amp_out_max_v=0.27966
powerup tt toff=0.0 tr=100u tw=0.0: trim_code=16, t_open1=9.3232e-05, tail1=0.0073419, sf1=0.0026949, vcm1=0.00023159, amplo1=0.27881, amphi1=0.27997, byp_open_us=93.232, tail_err_pct=0.73419, sf_err_pct=0.26949, vcm_err_mv=0.23159, amp_out_min_v=0.27881, amp_out_max_v=0.27997
powerup tt toff=0.0 tr=200u tw=0.0: trim_code=16, t_open1=0.00018135, tail1=0.0090019, sf1=0.0039103, vcm1=0.00025697, amplo1=0.27931, amphi1=0.28, byp_open_us=181.35, tail_err_pct=0.90019, sf_err_pct=0.39103, vcm_err_mv=0.25697, amp_out_min_v=0.27931, amp_out_max_v=0.28
powerup tt toff=0.0 tr=1m tw=0.0: trim_code=16, t_open1=0.00088255, tail1=0.0082203, sf1=0.0038192, vcm1=0.00028391, amplo1=0.27971, amphi1=0.28002, byp_open_us=882.55, tail_err_pct=0.82203, sf_err_pct=0.38192, vcm_err_mv=0.28391, amp_out_min_v=0.27971, amp_out_max_v=0.28002
powerup ss_cold toff=0.0 tr=1u tw=0.0: trim_code=20, t_open1=6.1444e-06, tail1=0.0010143, sf1=0.0011588, vcm1=2.3543e-05, amplo1=0.28004, amphi1=0.28005, byp_open_us=6.1444, tail_err_pct=0.10143, sf_err_pct=0.11588, vcm_err_mv=0.023543, amp_out_min_v=0.28004, amp_out_max_v=0.28004
powerup ss_cold toff=0.0 tr=10u tw=0.0: trim_code=20, t_open1=1.5421e-05, tail1=0.00020091, sf1=0.00077716, vcm1=4.1936e-05, amplo1=0.28002, amphi1=0.28002, byp_open_us=15.421, tail_err_pct=0.020091, sf_err_pct=0.077716, vcm_err_mv=0.041936, amp_out_min_v=0.28002, amp_out_max_v=0.28002
powerup ss_cold toff=0.0 tr=100u tw=0.0: trim_code=20, t_open1=0.00010334, tail1=0.00020327, sf1=0.0007788, vcm1=4.1501e-05, amplo1=0.28005, amphi1=0.28006, byp_open_us=103.34, tail_err_pct=0.020327, sf_err_pct=0.07788, vcm_err_mv=0.041501, amp_out_min_v=0.28005, amp_out_max_v=0.28006
powerup ss_cold toff=0.0 tr=200u tw=0.0: trim_code=20, t_open1=0.00020081, tail1=0.00013019, sf1=0.00070862, vcm1=2.839e-05, amplo1=0.28006, amphi1=0.28006, byp_open_us=200.81, tail_err_pct=0.013019, sf_err_pct=0.070862, vcm_err_mv=0.02839, amp_out_min_v=0.28005, amp_out_max_v=0.28006
powerup ss_cold toff=0.0 tr=1m tw=0.0: trim_code=20, t_open1=0.00097941, tail1=0.0022698, sf1=0.0013441, vcm1=7.5578e-05, amplo1=0.27995, amphi1=0.28014, byp_open_us=979.41, tail_err_pct=0.22698, sf_err_pct=0.13441, vcm_err_mv=0.075578, amp_out_min_v=0.27995, amp_out_max_v=0.28014
powerup ff_hot toff=0.0 tr=1u tw=0.0: trim_code=12, t_open1=5.9511e-06, tail1=0.0032496, sf1=0.0037302, vcm1=4.0837e-05, amplo1=0.2795, amphi1=0.27951, byp_open_us=5.9511, tail_err_pct=0.32496, sf_err_pct=0.37302, vcm_err_mv=0.040837, amp_out_min_v=0.2795, amp_out_max_v=0.27951
powerup ff_hot toff=0.0 tr=10u tw=0.0: trim_code=12, t_open1=1.115e-05, tail1=0.0030119, sf1=0.0025426, vcm1=0.00021675, amplo1=0.27972, amphi1=0.27972, byp_open_us=11.15, tail_err_pct=0.30119, sf_err_pct=0.25427, vcm_err_mv=0.21675, amp_out_min_v=0.27972, amp_out_max_v=0.27972
powerup ff_hot toff=0.0 tr=100u tw=0.0: trim_code=12, t_open1=8.5135e-05, tail1=0.016134, sf1=0.0055749, vcm1=0.00046732, amplo1=0.27875, amphi1=0.28005, byp_open_us=85.135, tail_err_pct=1.6134, sf_err_pct=0.55749, vcm_err_mv=0.46732, amp_out_min_v=0.27875, amp_out_max_v=0.28005
powerup ff_hot toff=0.0 tr=200u tw=0.0: trim_code=12, t_open1=0.00016533, tail1=0.017037, sf1=0.0062141, vcm1=0.00049726, amplo1=0.27915, amphi1=0.28008, byp_open_us=165.33, tail_err_pct=1.7037, sf_err_pct=0.62141, vcm_err_mv=0.49726, amp_out_min_v=0.27915, amp_out_max_v=0.28008
powerup ff_hot toff=0.0 tr=1m tw=0.0: trim_code=12, t_open1=0.00080301, tail1=0.011818, sf1=0.0039818, vcm1=0.00048886, amplo1=0.27948, amphi1=0.28005, byp_open_us=803.01, tail_err_pct=1.1818, sf_err_pct=0.39818, vcm_err_mv=0.48886, amp_out_min_v=0.27948, amp_out_max_v=0.28005
row powerup_vcm, met on the schematic: 0.497257 mV (at most 1) at ff_hot toff=0.0 tr=200u tw=0.0; 15 values from 0.023543 to 0.49726
row powerup_tail, missed on the schematic: 1.70368 % (at most 1) at ff_hot toff=0.0 tr=200u tw=0.0; 15 values from 0.013019 to 1.7037, 3 outside
row powerup_follower, met on the schematic: 0.621407 % (at most 1) at ff_hot toff=0.0 tr=200u tw=0.0; 15 values from 0.070862 to 0.62141
row powerup_amp_out_low, met on the schematic: 0.278747 V (at least 0.22) at ff_hot toff=0.0 tr=100u tw=0.0; 15 values from 0.27875 to 0.28005
row powerup_amp_out_high, met on the schematic: 0.280135 V (at most 0.78) at ss_cold toff=0.0 tr=1m tw=0.0; 15 values from 0.27951 to 0.28014
row powerup_trim_close, not measured: 15 of 15 runs gave no value: at tt toff=0.0 tr=1u tw=0.0, no line 'byp_close_us = number' was printed (only: trim_code, t_open1, tail1, sf1, vcm1, amplo1, amphi1, byp_open_us and 5 more); see build/powerup-ramps/spec/powerup/tt_toff_0.0_tr_1u_tw_0.0/run.log
Not a sign-off. Schematic of master_bias, source_follower, window_comparator, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1; runs in build/powerup-ramps/spec
```

## CI case: 10 us ramp, 50 us power-off, 10 us ramp, trim write (one LSB)

```
signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot
powerup tt: trim_code=16, t_open1=9.9788e-05, tail1=0.00055347, sf1=0.00061519, vcm1=0.00010529, amplo1=0.27966, amphi1=0.27967, byp_open_us=13.787, t_close=0.0001211, byp_close_us=0.0989, t_open2=0.00012602, byp_reopen_us=5.0239, tail2=0.00028927, sf2=0.00082206, vcm2=7.2368e-05, amplo2=0.27971, amphi2=0.27972, tail_err_pct=0.055347, sf_err_pct=0.082206, vcm_err_mv=0.10529, amp_out_min_v=0.27966, amp_out_max_v=0.27972
powerup ss_cold: trim_code=20, t_open1=0.00010145, tail1=0.00028639, sf1=0.00085254, vcm1=2.7304e-05, amplo1=0.28004, amphi1=0.28005, byp_open_us=15.447, t_close=0.00012116, byp_close_us=0.1645, t_open2=0.00012594, byp_reopen_us=4.9367, tail2=0.00020191, sf2=0.00077341, vcm2=2.0353e-05, amplo2=0.28006, amphi2=0.28007, tail_err_pct=0.028639, sf_err_pct=0.085254, vcm_err_mv=0.027304, amp_out_min_v=0.28004, amp_out_max_v=0.28007
powerup ff_hot: trim_code=12, t_open1=9.9012e-05, tail1=0.00022338, sf1=0.00069849, vcm1=8.175e-05, amplo1=0.27947, amphi1=0.27948, byp_open_us=13.012, t_close=0.00012109, byp_close_us=0.0883, t_open2=0.00012586, byp_reopen_us=4.8647, tail2=0.00033284, sf2=0.00085535, vcm2=6.4697e-05, amplo2=0.2795, amphi2=0.27952, tail_err_pct=0.033284, sf_err_pct=0.085535, vcm_err_mv=0.08175, amp_out_min_v=0.27947, amp_out_max_v=0.27952
row powerup_vcm, met on the schematic: 0.105293 mV (at most 1) at tt; 3 values from 0.027304 to 0.10529
row powerup_tail, met on the schematic: 0.0553474 % (at most 1) at tt; 3 values from 0.028639 to 0.055347
row powerup_follower, met on the schematic: 0.0855348 % (at most 1) at ff_hot; 3 values from 0.082206 to 0.085535
row powerup_amp_out_low, met on the schematic: 0.279472 V (at least 0.22) at ff_hot; 3 values from 0.27947 to 0.28004
row powerup_amp_out_high, met on the schematic: 0.280066 V (at most 0.78) at ss_cold; 3 values from 0.27952 to 0.28007
row powerup_trim_close, met on the schematic: 0.1645 us (at most 1) at ss_cold; 3 values from 0.0883 to 0.1645
Not a sign-off. Schematic of master_bias, source_follower, window_comparator, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1; runs in build/powerup-cycle/spec
```
