Second review of the plan: cases kept
======================================

Cases found by reading the plan and the specification, each checked by the shortest run
that shows it and kept as a row or a check of the project's own configuration.

Case 1 — vth_hi below full scale
--------------------------------

The plan put vth_hi at 0.70 V while a 20 fC event from a 0.28 V baseline takes amp_out
to about 0.72 V (0.74 V with Cf 11 % low, higher still with the 0.30 V baseline and a
pedestal). ``above`` would then fire and the controller would reset the channel about
100 ns later, long before a 1 us shaper peaks: a valid event inside the 0 to 20 fC range
would be lost. The gain, linearity and swing benches keep the comparators out of the
loop, and a staircase of 5 fC steps crosses either threshold, so no row showed it.

Fix: vth_hi is 0.78 V (benches/include/harness.sp), inside the comparator's input range
(0.20-0.84 V at ss_cold). Cf is 52.4 fF, so 20 fC moves amp_out by 0.38 V nominal and
0.45 V at the low capacitor corner (the kit's MIM is 14.3 % low there). The function bench (benches/function.sp) injects a
single 20 fC detector-charge step from the baseline that must not reset; it counts an
extra reset as an error and prints ``fullscale_margin_mv``, vth_hi less the highest
amp_out in the step's 1.9 us reading window. The project's configuration bounds that
figure at 0 or more (a [[goal]]). The function bench runs at every corner; ff_hot is the
low-Cf corner (cap low).

Case 2 — gain divided by nominal charge
---------------------------------------

Ccal and Cf track, so a gain figure taken per nominal charge (50 fF times the step) hides
the capacitor corner: at Cf and Ccal 10 % low, 9 fC flows for a nominal 10 fC and the
figure reads 10 % low while the true gain per charge is over 20 mV/fC.

Fix: the gain bench (benches/gain.sp) integrates the current through Ccal over the step
and divides the far-end step by that charge; the linearity bench takes its charges the
same way, and sizes each step from the Ccal of its corner, so that the charge that flows
is the one intended. The nominal gain was lowered to about 17 mV/fC by sizing Cf at
52.4 fF. The kit's MIM corners are +15.8 % and -14.3 % (a spread of 1.35 against the
window's 1.33); the follower's gain moves the other way, so the spread of A_sf/Cf is
1.30. The CI run of commit 94c05e8 read 15.20 mV/fC at ss_cold (high capacitors) and
19.80 mV/fC at ff_hot (low), about 1.2 % inside each limit, and 17.24-17.30 mV/fC over ten
mismatch samples at tt. The first sizings, 55 fF and 53.3 fF, read 14.73 and 14.92 mV/fC
at ss_cold (doc/failures.md F9).
