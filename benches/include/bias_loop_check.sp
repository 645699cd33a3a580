* bias_loop_check -- loop gain of the master_bias V-to-I loop (OTA -> pass device -> R_ref -> OTA).
* A bench copy of the loop from the block file: master_bias_ota + master_bias_core, exactly as
* master_bias wires them, with the loop broken between core pin fb (return side, R_ref node)
* and the OTA's fb input (forward side, a MOS gate). Middlebrook double injection:
*   run 1, voltage:  Tv = -v(fb)/v(fbin)
*   run 2, current:  Ti = -i_y/i_x (i_x into the OTA input, i_y into the core's fb node)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2);  prints bias_pm_deg and the crossover.
* Corner: tt, 1.8 V, 27 C by default; signoff or a caller may replace the .lib line/params.
.param vsup=1.8
.option temp=27
.include ../../ip/master_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 {vsup}
Vref vr 0 0.5
Rvref vr vref 1k
* trim code 16 (t4 high), pins from 1 kOhm
Vt4 t4s 0 {vsup}
R4 t4s t4 1k
R0 t0 0 1k
R1 t1 0 1k
R2 t2 0 1k
R3 t3 0 1k
* loads: imon held at 0.9 V, the other outputs into diode-connected nfets
Vim imon 0 0.9
XL1 ib_csa ib_csa 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XL2 ib_sf ib_sf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XL3 ib_hi ib_hi 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XL4 ib_lo ib_lo 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cg vcm 0 1p

* the loop, broken at fb
Xota vref fbin vg vdd 0 master_bias_ota
Xcore fb vg t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm vdd 0 master_bias_core
Vinj fbin fb DC 0 AC 1
Iinj 0 fb DC 0 AC 0

.control
set num_threads=1
ac dec 40 10 1g
let tv = -v(fb)/v(fbin)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
let ix = -i(vinj)
let iy = 1 - ix
let ti = -iy/ix
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=10
meas ac fc_hz when tdb=0
meas ac ph_c find tph when tdb=0
let bias_pm_deg = 180 + ph_c
let fc_mhz = fc_hz/1e6
echo "bias_lowfreq_gain_db = $&t0_db"
echo "bias_fc_mhz = $&fc_mhz"
echo "bias_pm_deg = $&bias_pm_deg"
.endc
.end
