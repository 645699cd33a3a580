stab_bias -- loop gain of the master_bias V-to-I loop (OTA -> pass device -> R_ref -> OTA)
* A bench copy of the loop from the block file (ip/master_bias.spice, supplied by signoff
* as cell master_bias): master_bias_ota and master_bias_core wired as master_bias wires
* them, with the loop broken between the core's pin fb (R_ref node, driven by the pass
* device) and the OTA's fb input (a gate). Middlebrook's double injection:
*   run 1, voltage: Tv = -v(b_fb)/v(b_fbin)
*   run 2, current into b_fb: ix into the OTA side, iy = 1 - ix into the core side,
*          Ti = iy/ix
*   T = (Tv*Ti - 1)/(Tv + Ti + 2), positive at low frequency; PM = 180 + phase(T) at |T| = 1.
* The formula was checked against an ideal loop with loading on both sides.
* The loop holds fb = vref whatever the trim code (the DAC sits outside it and loads vg
* with the same gates at any code), so this bench keeps code 16 and runs no trim search.
* At the operating point kick is low and the bypass timer has run out: the vcm bypass is
* open, as in use. With it closed (power-up: C_f on the R_ref tap through the bypass) the
* margin is 58-62 deg, crossover ~0.55 MHz (checked on a copy with the bypass gate high).
* Node names start with b_ (this deck is to be merged into one stability deck).
* prints bias_pm_deg, bias_fc_khz (crossover), bias_t0_db (loop gain at 10 Hz).
.include $ROOT/ip/master_bias.spice
Vb_dd b_vdd 0 {vdd}
Vb_ref b_vrefs 0 0.5
Rb_ref b_vrefs b_vref 1k
* trim code 16: t4 high, the rest low, each from 1 kOhm
Vb_t4 b_t4s 0 {vdd}
Rb_t4 b_t4s b_t4 1k
Rb_t0 b_t0 0 1k
Rb_t1 b_t1 0 1k
Rb_t2 b_t2 0 1k
Rb_t3 b_t3 0 1k
* outputs: imon into 0.9 V, the branches at 0.6 V (inside their 0.4-0.8 V compliance)
Vb_imon b_imon 0 0.9
Vb_csa b_ib_csa 0 0.6
Vb_sf b_ib_sf 0 0.6
Vb_hi b_ib_hi 0 0.6
Vb_lo b_ib_lo 0 0.6
* the loop, broken at fb
Xb_ota b_vref b_fbin b_vg b_kick b_vdd 0 master_bias_ota
Xb_core b_fb b_vg b_kick b_t0 b_t1 b_t2 b_t3 b_t4 b_imon b_ib_csa b_ib_sf b_ib_hi b_ib_lo b_vcm
+ b_vdd 0 master_bias_core
Vb_inj b_fbin b_fb DC 0 AC 1
Ib_inj 0 b_fb DC 0 AC 0
.control
set num_threads=1
ac dec 40 1 1g
let b_tv = -v(b_fb)/v(b_fbin)
alter vb_inj acmag=0
alter ib_inj acmag=1
ac dec 40 1 1g
let b_ix = -i(vb_inj)
let b_ti = (1 - b_ix)/b_ix
let b_t = (ac1.b_tv*b_ti - 1)/(ac1.b_tv + b_ti + 2)
let b_tdb = db(b_t)
let b_tph = 180/pi*cph(b_t)
meas ac b_t0 find b_tdb at=10
meas ac b_fc when b_tdb=0
meas ac b_phc find b_tph at=b_fc
let bias_pm_deg = 180 + b_phc
let bias_fc_khz = b_fc/1e3
echo "bias_t0_db = $&b_t0"
echo "bias_fc_khz = $&bias_fc_khz"
echo "bias_pm_deg = $&bias_pm_deg"
.endc
.end
