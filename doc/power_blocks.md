# Power by block

The output of `make power-blocks`: the run of commit 55d45b0 on 2026-12-23 (signoff 1.6c). One `.op` of the whole IP at
the trimmed code, idle (no signal, 10 pA leakage, reset closed, which carries no DC
current), csa_core extracted, the other blocks schematic; each block's supply
current read by a 0 V ammeter in its vdd (benches/power_blocks.sp,
benches/gen_top_ammeters.py).  The row `power` is judged on benches/power.sp's
settled transient; this total is set beside it.

| block | tt: uA | ss_cold: uA | ff_hot: uA | tt: mW | ss_cold: mW | ff_hot: mW |
|---|---|---|---|---|---|---|
| master_bias | 92.2 | 89.2 | 96.4 | 0.166 | 0.144 | 0.191 |
| csa_core | 1703.8 | 1679.5 | 1725.2 | 3.067 | 2.721 | 3.416 |
| source_follower | 1027.7 | 960.8 | 1082.9 | 1.850 | 1.557 | 2.144 |
| window_comparator x2 | 31.8 + 31.7 | 30.6 + 30.6 | 32.7 + 32.7 | 0.114 | 0.099 | 0.129 |
| kit cells (5) | 0.0 | 0.0 | 0.0 | 0.000 | 0.000 | 0.000 |
| whole IP |  |  |  | 5.197 | 4.521 | 5.880 |

Power not assigned to a block (the total less the blocks): tt 0 mW, ss_cold -8.9e-16 mW, ff_hot -8.9e-16 mW.
