stability_bias: loop gain of master_bias's V-to-I loop (OTA, pass device, R_ref, back)
* One of the stability bench's four decks (measure/stability.py runs each in an ngspice
* of its own, with signoff's header and cells included before it): each loop is a circuit
* of its own, with its own trim search and its own .op (doc/failures.md F25).
* master_bias_ota and master_bias_core_it from ip/master_bias.spice, wired as master_bias
* wires them, cut between the core's fb (R_ref, driven by the pass device) and the OTA's
* fb input; at its operating point the start-up kick is low and the vcm bypass is open, as
* in use.  The probe and the phase margin as in benches/stability_open.sp (Tian's double
* injection, checked by tests/cases/tian_check.sp).
* Prints: trim_code_bias, bias_pm_deg, bias_fc_khz, bias_loop_gain_10hz_db.
.param code_bias=16
.param bb0={code_bias-2*floor(code_bias/2)} bb1={floor(code_bias/2)-2*floor(code_bias/4)}
.param bb2={floor(code_bias/4)-2*floor(code_bias/8)} bb3={floor(code_bias/8)-2*floor(code_bias/16)}
.param bb4={floor(code_bias/16)-2*floor(code_bias/32)}

Vdd vdd 0 {vdd}

Vb_ref b_vrefs 0 0.5
Rb_ref b_vrefs b_vref 1k
* trim word from 1 kohm, as in the harness
Eb_t0 b_t0s 0 vdd 0 {bb0}
Eb_t1 b_t1s 0 vdd 0 {bb1}
Eb_t2 b_t2s 0 vdd 0 {bb2}
Eb_t3 b_t3s 0 vdd 0 {bb3}
Eb_t4 b_t4s 0 vdd 0 {bb4}
Rb_t0 b_t0s b_t0 1k
Rb_t1 b_t1s b_t1 1k
Rb_t2 b_t2s b_t2 1k
Rb_t3 b_t3s b_t3 1k
Rb_t4 b_t4s b_t4 1k
* outputs: imon into 0.9 V, the branches at 0.6 V (inside their compliance)
Vb_imon b_imon 0 0.9
Vb_csa b_ib_csa 0 0.6
Vb_sf b_ib_sf 0 0.6
Vb_hi b_ib_hi 0 0.6
Vb_lo b_ib_lo 0 0.6
Xb_ota b_vref b_x b_vg b_kick vdd 0 master_bias_ota
Xb_core b_a b_vg b_kick b_t0 b_t1 b_t2 b_t3 b_t4 b_imon b_ib_csa b_ib_sf b_ib_hi b_ib_lo
+ b_vcm b_byp 0 vdd 0 master_bias_core_it
* byp comes from master_bias_valid, which this copy leaves out: held low (vcm bypass open),
* as in use once the bias is valid
Vb_byp b_byp 0 0
Vib b_x b_a 0 ac 1
Iib 0 b_x 0 ac 0

* master_bias trimmed on its own imon (prints trim_code_bias)
.control
set tr_keep_circuit
set tr_params = ( code_bias )
set tr_imons = ( vb_imon )
set tr_bits = ( eb_t )
.endc
.include $ROOT/benches/include/trim_search.sp

.control
set num_threads=1
op
ac dec 40 1 3e9
* the first injection's plot (the trim's .op runs shift the plot numbers)
set acp = $curplot
let vx1 = v(b_x)
let ip1 = i(vib)
alter vib acmag=0
alter iib acmag=1
ac dec 40 1 3e9
let t = -1/(1-1/(2*({$acp}.ip1*v(b_x) - {$acp}.vx1*i(vib)) + {$acp}.vx1 + i(vib)))
let tdb = vdb(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac ph find tph at=fc
meas ac t0 find tdb at=10
* 180 + phase, brought into (-180, 180]: the unwrapped phase may start a turn away
let pm = 180 + ph - 360*floor((360 + ph)/360)
let fc_khz = fc/1e3
echo "bias_pm_deg = $&pm"
echo "bias_fc_khz = $&fc_khz"
echo "bias_loop_gain_10hz_db = $&t0"
.endc
.end
