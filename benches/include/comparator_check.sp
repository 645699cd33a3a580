* comparator_check -- window_comparator at ss, 1.62 V, -40 C, at both thresholds.
* above: inp = ramp, inn = 0.78 V;  below: inp = 0.22 V, inn = ramp.
* Run 1: slow triangle (+-30 mV around the threshold, 3 mV/us): trip points.
*   trip error = mean of the two trips - threshold; hysteresis = difference.
* Run 2: steps from 20 mV inside to 10 mV beyond the far trip point: delay to out at vdd/2.
* Output load: a sky130_fd_sc_hd input (~2 fF) plus wire, 5 fF in all.
.param vsup=1.62
.option temp=-40
.include ../../ip/window_comparator.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

Vdd vdd 0 {vsup}
* bias: 10 uA into each ib pin (master_bias output, bench stand-in)
Iba 0 iba 10u
Ibb 0 ibb 10u
Vhi vhi 0 0.78
Vlo vlo 0 0.22
Va ra 0 PWL(0 0.75 1u 0.75 21u 0.81 41u 0.75)
Vb rb 0 PWL(0 0.25 1u 0.25 21u 0.19 41u 0.25)
Xabove ra vhi outa iba vdd 0 window_comparator
Xbelow vlo rb outb ibb vdd 0 window_comparator
Cwa outa 0 5f ; buffer input + wire-load estimate
Cwb outb 0 5f ; buffer input + wire-load estimate

.control
set num_threads=1
tran 10n 41u
meas tran ta_up when v(outa)=0.81 rise=1
meas tran ta_dn when v(outa)=0.81 fall=1
meas tran tb_up when v(outb)=0.81 rise=1
meas tran tb_dn when v(outb)=0.81 fall=1
meas tran vau find v(ra) at=ta_up
meas tran vad find v(ra) at=ta_dn
meas tran vbu find v(rb) at=tb_up
meas tran vbd find v(rb) at=tb_dn
let above_trip_err_mv = 1e3*((vau+vad)/2 - 0.78)
let above_hyst_mv = 1e3*(vau - vad)
let below_trip_err_mv = 1e3*((vbu+vbd)/2 - 0.22)
let below_hyst_mv = 1e3*(vbd - vbu)
let isup_ua = -1e6*mean(i(vdd))/2
echo "above_trip_err_mv = $&above_trip_err_mv"
echo "above_hyst_mv = $&above_hyst_mv"
echo "below_trip_err_mv = $&below_trip_err_mv"
echo "below_hyst_mv = $&below_hyst_mv"
echo "comparator_supply_ua_each = $&isup_ua"
set svau = $&vau
set svad = $&vad
set svbu = $&vbu
set svbd = $&vbd
* run 2: overdrive steps of 10 mV beyond each trip point, 2 ns edges
let a1 = vad - 0.02
let a2 = vau + 0.01
let a3 = vad - 0.01
let b1 = vbd + 0.02
let b2 = vbu - 0.01
let b3 = vbd + 0.01
alter @va[pwl] = [ 0 $&a1 2u $&a1 2.002u $&a2 4u $&a2 4.002u $&a3 6u $&a3 ]
alter @vb[pwl] = [ 0 $&b1 2u $&b1 2.002u $&b2 4u $&b2 4.002u $&b3 6u $&b3 ]
tran 0.2n 6u
meas tran da_r trig v(ra) val=$svau td=1.9u cross=1 targ v(outa) val=0.81 rise=1
meas tran da_f trig v(ra) val=$svad td=3.9u cross=1 targ v(outa) val=0.81 fall=1
meas tran db_r trig v(rb) val=$svbu td=1.9u cross=1 targ v(outb) val=0.81 rise=1
meas tran db_f trig v(rb) val=$svbd td=3.9u cross=1 targ v(outb) val=0.81 fall=1
let above_delay_rise_ns = 1e9*da_r
let above_delay_fall_ns = 1e9*da_f
let below_delay_rise_ns = 1e9*db_r
let below_delay_fall_ns = 1e9*db_f
echo "above_delay_rise_ns = $&above_delay_rise_ns"
echo "above_delay_fall_ns = $&above_delay_fall_ns"
echo "below_delay_rise_ns = $&below_delay_rise_ns"
echo "below_delay_fall_ns = $&below_delay_fall_ns"
.endc
.end
