# Power-up bench: the output of 'make powerup'

Figures from the schematic (the last line of each block below names the netlists used).
Run on 2026-12-22 22:38 UTC from commit 3f4473b with uncommitted changes to ip/ or benches/.
benches/powerup.sp through signoff sim; figures as the deck prints them; rows of
signoff/alfchargepreamp.toml (powerup_*). Exit status of the two commands: 1 (0: both passed).

## Ramps: tr = 1 us, 10 us, 100 us, 200 us, 1 ms; no power-off, no trim write

Row powerup_trim_close has no figure in these runs: they have no trim write.

```
signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot --at tr=1u,10u,100u,200u,1m --at toff=0 --at tw=0
powerup tt toff=0.0 tr=1u tw=0.0: trim_code=16, t_open1=6.7748e-06, tail1=0.00030921, sf1=0.00014415, vcm1=9.1458e-05, amplo1=0.2798, amphi1=0.27981, byp_open_us=6.7748, tail_err_pct=0.030921, sf_err_pct=0.014415, vcm_err_mv=0.091458, amp_out_min_v=0.27981, amp_out_max_v=0.27981
powerup tt toff=0.0 tr=10u tw=0.0: trim_code=16, t_open1=1.423e-05, tail1=0.00025294, sf1=0.00019703, vcm1=8.7834e-05, amplo1=0.27981, amphi1=0.27981, byp_open_us=14.23, tail_err_pct=0.025295, sf_err_pct=0.019703, vcm_err_mv=0.087834, amp_out_min_v=0.27981, amp_out_max_v=0.27981
powerup tt toff=0.0 tr=100u tw=0.0: trim_code=16, t_open1=8.8229e-05, tail1=0.0014554, sf1=0.0055067, vcm1=0.0002498, amplo1=0.27924, amphi1=0.28013, byp_open_us=88.229, tail_err_pct=0.14554, sf_err_pct=0.55067, vcm_err_mv=0.2498, amp_out_min_v=0.27924, amp_out_max_v=0.28013
powerup tt toff=0.0 tr=200u tw=0.0: trim_code=16, t_open1=0.00017179, tail1=0.0023316, sf1=0.0066539, vcm1=0.00025947, amplo1=0.27957, amphi1=0.28014, byp_open_us=171.79, tail_err_pct=0.23316, sf_err_pct=0.66539, vcm_err_mv=0.25947, amp_out_min_v=0.27958, amp_out_max_v=0.28014
powerup tt toff=0.0 tr=1m tw=0.0: trim_code=16, t_open1=0.0008391, tail1=0.0024148, sf1=0.0051068, vcm1=0.00032198, amplo1=0.27987, amphi1=0.2802, byp_open_us=839.1, tail_err_pct=0.24148, sf_err_pct=0.51068, vcm_err_mv=0.32198, amp_out_min_v=0.27987, amp_out_max_v=0.2802
powerup ss_cold toff=0.0 tr=1u tw=0.0: trim_code=20, t_open1=8.9366e-06, tail1=0.00048525, sf1=0.00064785, vcm1=5.2183e-05, amplo1=0.27998, amphi1=0.27998, byp_open_us=8.9366, tail_err_pct=0.048525, sf_err_pct=0.064785, vcm_err_mv=0.052183, amp_out_min_v=0.27998, amp_out_max_v=0.27998
powerup ss_cold toff=0.0 tr=10u tw=0.0: trim_code=20, t_open1=1.7059e-05, tail1=0.00045805, sf1=0.00062835, vcm1=5.0882e-05, amplo1=0.27998, amphi1=0.27998, byp_open_us=17.059, tail_err_pct=0.045805, sf_err_pct=0.062835, vcm_err_mv=0.050882, amp_out_min_v=0.27998, amp_out_max_v=0.27998
powerup ss_cold toff=0.0 tr=100u tw=0.0: trim_code=20, t_open1=9.8224e-05, tail1=0.0030077, sf1=0.00095656, vcm1=0.00013637, amplo1=0.28012, amphi1=0.28015, byp_open_us=98.224, tail_err_pct=0.30077, sf_err_pct=0.095656, vcm_err_mv=0.13637, amp_out_min_v=0.28012, amp_out_max_v=0.28015
powerup ss_cold toff=0.0 tr=200u tw=0.0: trim_code=20, t_open1=0.00019104, tail1=0.020596, sf1=0.0042629, vcm1=0.00017618, amplo1=0.2794, amphi1=0.28019, byp_open_us=191.04, tail_err_pct=2.0596, sf_err_pct=0.42629, vcm_err_mv=0.17618, amp_out_min_v=0.2794, amp_out_max_v=0.28019
powerup ss_cold toff=0.0 tr=1m tw=0.0: trim_code=20, t_open1=0.00093225, tail1=0.045971, sf1=0.0064395, vcm1=0.00032613, amplo1=0.27982, amphi1=0.28034, byp_open_us=932.25, tail_err_pct=4.5972, sf_err_pct=0.64395, vcm_err_mv=0.32613, amp_out_min_v=0.27982, amp_out_max_v=0.28034
powerup ff_hot toff=0.0 tr=1u tw=0.0: trim_code=12, t_open1=5.4551e-06, tail1=0.0012648, sf1=0.00081525, vcm1=2.8225e-05, amplo1=0.27956, amphi1=0.27956, byp_open_us=5.4551, tail_err_pct=0.12648, sf_err_pct=0.081525, vcm_err_mv=0.028225, amp_out_min_v=0.27956, amp_out_max_v=0.27956
powerup ff_hot toff=0.0 tr=10u tw=0.0: trim_code=12, t_open1=1.2631e-05, tail1=0.00093834, sf1=0.00067978, vcm1=2.6575e-05, amplo1=0.27954, amphi1=0.27954, byp_open_us=12.631, tail_err_pct=0.093834, sf_err_pct=0.067978, vcm_err_mv=0.026575, amp_out_min_v=0.27954, amp_out_max_v=0.27954
powerup ff_hot toff=0.0 tr=100u tw=0.0: trim_code=12, t_open1=7.9901e-05, tail1=0.0017676, sf1=0.0080497, vcm1=0.00045793, amplo1=0.27901, amphi1=0.28, byp_open_us=79.901, tail_err_pct=0.17676, sf_err_pct=0.80497, vcm_err_mv=0.45793, amp_out_min_v=0.27901, amp_out_max_v=0.28
powerup ff_hot toff=0.0 tr=200u tw=0.0: trim_code=12, t_open1=0.00015592, tail1=0.0021099, sf1=0.0082259, vcm1=0.0004911, amplo1=0.27929, amphi1=0.28003, byp_open_us=155.92, tail_err_pct=0.21099, sf_err_pct=0.82259, vcm_err_mv=0.4911, amp_out_min_v=0.27929, amp_out_max_v=0.28003
powerup ff_hot toff=0.0 tr=1m tw=0.0: trim_code=12, t_open1=0.00076298, tail1=0.0014773, sf1=0.0044161, vcm1=0.00047343, amplo1=0.27953, amphi1=0.28002, byp_open_us=762.98, tail_err_pct=0.14773, sf_err_pct=0.44161, vcm_err_mv=0.47343, amp_out_min_v=0.27953, amp_out_max_v=0.28002
row powerup_vcm, met on the schematic: 0.491098 mV (at most 1) at ff_hot toff=0.0 tr=200u tw=0.0; 15 values from 0.026575 to 0.4911
row powerup_tail, missed on the schematic: 4.59715 % (at most 1) at ss_cold toff=0.0 tr=1m tw=0.0; 15 values from 0.025295 to 4.5972, 2 outside
row powerup_follower, met on the schematic: 0.822593 % (at most 1) at ff_hot toff=0.0 tr=200u tw=0.0; 15 values from 0.014415 to 0.82259
row powerup_amp_out_low, met on the schematic: 0.279007 V (at least 0.22) at ff_hot toff=0.0 tr=100u tw=0.0; 15 values from 0.27901 to 0.28012
row powerup_amp_out_high, met on the schematic: 0.280335 V (at most 0.78) at ss_cold toff=0.0 tr=1m tw=0.0; 15 values from 0.27954 to 0.28034
row powerup_trim_close, not measured: 15 of 15 runs gave no value: at tt toff=0.0 tr=1u tw=0.0, no line 'byp_close_us = number' was printed (only: trim_code, t_open1, tail1, sf1, vcm1, amplo1, amphi1, byp_open_us and 5 more); see build/powerup-ramps/spec/powerup/tt_toff_0.0_tr_1u_tw_0.0/run.log
Not a sign-off. Schematic of master_bias, csa_core, source_follower, window_comparator, sky130_fd_sc_hd__buf_1 and 1 more; runs in build/powerup-ramps/spec
```

## CI case: 10 us ramp, 50 us power-off, 10 us ramp, trim write (one LSB)

```
signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot
powerup tt: trim_code=16, t_open1=9.9475e-05, tail1=0.00029958, sf1=0.00014364, vcm1=7.7073e-05, amplo1=0.27982, amphi1=0.27982, byp_open_us=13.475, t_close=0.00012102, byp_close_us=0.0212, t_open2=0.00012515, byp_reopen_us=4.1504, tail2=0.00055234, sf2=0.00064156, vcm2=3.4969e-05, amplo2=0.27988, amphi2=0.27988, tail_err_pct=0.055234, sf_err_pct=0.064156, vcm_err_mv=0.077073, amp_out_min_v=0.27982, amp_out_max_v=0.27988
powerup ss_cold: trim_code=20, t_open1=0.00010029, tail1=0.00072681, sf1=0.00084626, vcm1=5.7014e-05, amplo1=0.27998, amphi1=0.27998, byp_open_us=14.292, t_close=0.00012103, byp_close_us=0.0343, t_open2=0.0001256, byp_reopen_us=4.6039, tail2=0.00052515, sf2=0.00062273, vcm2=3.4453e-05, amplo2=0.28001, amphi2=0.28001, tail_err_pct=0.072681, sf_err_pct=0.084626, vcm_err_mv=0.057014, amp_out_min_v=0.27998, amp_out_max_v=0.28001
powerup ff_hot: trim_code=12, t_open1=9.8094e-05, tail1=0.00075413, sf1=0.00064576, vcm1=3.9883e-05, amplo1=0.27952, amphi1=0.27954, byp_open_us=12.094, t_close=0.00012102, byp_close_us=0.0164, t_open2=0.00012457, byp_reopen_us=3.5677, tail2=0.00056275, sf2=0.00065491, vcm2=3.2285e-05, amplo2=0.27954, amphi2=0.27957, tail_err_pct=0.075413, sf_err_pct=0.06549, vcm_err_mv=0.039883, amp_out_min_v=0.27952, amp_out_max_v=0.27957
row powerup_vcm, met on the schematic: 0.0770731 mV (at most 1) at tt; 3 values from 0.039883 to 0.077073
row powerup_tail, met on the schematic: 0.0754129 % (at most 1) at ff_hot; 3 values from 0.055234 to 0.075413
row powerup_follower, met on the schematic: 0.0846264 % (at most 1) at ss_cold; 3 values from 0.064156 to 0.084626
row powerup_amp_out_low, met on the schematic: 0.279524 V (at least 0.22) at ff_hot; 3 values from 0.27952 to 0.27998
row powerup_amp_out_high, met on the schematic: 0.280011 V (at most 0.78) at ss_cold; 3 values from 0.27957 to 0.28001
row powerup_trim_close, met on the schematic: 0.0343 us (at most 1) at ss_cold; 3 values from 0.0164 to 0.0343
Not a sign-off. Schematic of master_bias, csa_core, source_follower, window_comparator, sky130_fd_sc_hd__buf_1 and 1 more; runs in build/powerup-cycle/spec
```
