* thresholds: the comparator window of the bench models, the one place that holds it.
* vth_hi 0.78 V: above a full-scale 20 fC event from the highest baseline at the low-Cf
* corner; vth_lo 0.22 V: below the lowest post-reset baseline less pedestal and hysteresis
* (architecture, bench models).  Included by benches/include/harness.sp, the stability
* bench's loop copies and the comparator bench; measure/function.py and
* measure/plot_function.py read the thresholds from the record (v(vth_hi), v(vth_lo)).
.param vthhi=0.78 vthlo=0.22
