supply_trip bench: the supply level at which master_bias's bias-valid condition sees the supply in range
* master_bias alone, trim code 16 (the supply comparator's tail comes from vg, which the trim
* does not move by more than the trim range), vref 0.50 V from 1 kohm, imon held at 0.9 V,
* the branch outputs at 0.6 V (inside their compliance).  The supply ramps from 1.30 to
* 1.80 V in 200 us, holds, and ramps back down; xs, the supply comparator's output node (high: supply out of
* range), is read against vdd/2.  A slow transient rather than a DC sweep: each DC point
* of the master bias needs gmin stepping (its pseudo-resistors and start-up), and a ramp of
* 2.5 mV/us is slow against the comparator's response.  Prints vtrip_up_v (rising supply: where the condition
* becomes true) and vtrip_down_v (falling supply), and margin_mv: the corner's own supply
* less vtrip_up_v, the room the condition leaves at the lowest supply of the range.
.param code=16
Vdd vdd 0 DC 1.3 PWL(0 1.3 20u 1.3 220u 1.8 260u 1.8 460u 1.3)
Vnom vnom 0 {vdd}
Rnom vnom 0 1k
Vvref vrefs 0 0.5
Rvref vrefs vref 1k
Vimon imon 0 0.9
Vcsa ib_csa 0 0.6
Vsf ib_sf 0 0.6
Vhi ib_hi 0 0.6
Vlo ib_lo 0 0.6
Rt4 vdd t4 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xb vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd 0 master_bias
.control
set num_threads=1
tran 50n 460u 0 100n
let d = v(xb.xvalid.xs) - v(vdd)/2
meas tran vup find v(vdd) when d=0 fall=1
meas tran vdown find v(vdd) when d=0 rise=1 from=260u
meas tran vn find v(vnom) at=1u
let vtrip_up_v = vup
let vtrip_down_v = vdown
let margin_mv = 1e3*(vn - vup)
echo "vtrip_up_v = $&vtrip_up_v"
echo "vtrip_down_v = $&vtrip_down_v"
echo "margin_mv = $&margin_mv"
.endc
.end
