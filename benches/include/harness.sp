* harness: the whole IP (ip/alfchargepreamp.spice) with the bench models of the
* architecture.  A deck that includes it supplies:
*   the supply node vdd (V source from {vdd}, ramped or not),
*   a calibration source on node calsrc (it reaches `cal` through 50 ohm),
*   the reset drive on node rstsrc (it reaches `rst` through 50 ohm) or the controller,
*   which also takes the IP's output bias_invalid (left open where there is none),
*   the detector leakage where wanted (Ileak in 0 10p: drawn out of `in`, DR8),
*   and .param code (trim word, 0-31, from 16); every bias-dependent bench then runs the
*   trim procedure, benches/include/trim_search.sp, which sets the word through the gains
*   of Et0..Et4 and leaves code at the found value.
* Stated values: detector 1 pF; vref 0.50 V from 1 kohm; trim pins from 1 kohm;
* imon into 0.9 V; thresholds from 10 kohm (vthhi, vthlo: benches/include/thresholds.sp);
* cable 10 x (25 nH, 0.03 ohm, 10 pF); far end 1 Mohm || 15 pF.
* The kit's cells (inv_1, buf_1): signoff drops these definitions and supplies the kit's
* layout as Magic extracts it, with junction areas and wiring (signoff/alfchargepreamp.toml).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/alfchargepreamp.spice
.include $ROOT/benches/include/cable.sp
* The first guesses of the .op (benches/include/nodeset_op.sp, generated) are included by
* each deck after this file, not here: they name the extracted core's nodes, and a deck on
* the schematic core (benches/dcplan.sp) would stop on them (doc/failures.md F32).

.include $ROOT/benches/include/thresholds.sp
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

Xdut vdd 0 in cal out amp_out vref imon t0 t1 t2 t3 t4 vth_hi vth_lo above below rst
+ bias_invalid alfchargepreamp
* detector capacitance
Cdet in 0 1p
* reference, trim word, imon sink, thresholds: all through their stated impedances
Vvref vrefs 0 0.5
Rvref vrefs vref 1k
Et0 t0s 0 vdd 0 {b0}
Et1 t1s 0 vdd 0 {b1}
Et2 t2s 0 vdd 0 {b2}
Et3 t3s 0 vdd 0 {b3}
Et4 t4s 0 vdd 0 {b4}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Vimon imon 0 0.9
Vthhi vths 0 {vthhi}
Rthhi vths vth_hi 10k
Vthlo vtls 0 {vthlo}
Rthlo vtls vth_lo 10k
* calibration and reset drive through real source impedances
Rcal calsrc cal 50
Rrst rstsrc rst 50
* the 1 m cable and the receiver
Xcab out far 0 cable
Rfar far 0 1Meg
Cfar far 0 15p
