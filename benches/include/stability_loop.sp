* stability_loop: the charge loop's copy for the stability bench
* (benches/stability_follow.sp, stability_open.sp and stability_closed.sp), each deck one
* copy in a circuit of its own.
* The copy is the top of ip/alfchargepreamp.spice with the wire amp_out cut between the
* amplifier's output (side a: it keeps the follower, the comparators and csa_core's output
* wire load) and the feedback network (side x: csa_feedback, that is Cf, Ccal and the reset
* switch), built from the block files themselves (csa_amp, csa_feedback, reset_switch
* included here; source_follower, window_comparator, master_bias and the kit's buffer from
* the bench's cells), as schematics: csa_core is drawn and has no wire-load estimates, so
* its wiring is not in the copy; benches/loopstep.sp checks the real (extracted) core
* against it (row csa_step_stability).
* Ports: x a in rsw rswb vdd vss; rsw/rswb drive the reset switch; tcode is the copy's own
* trim word, set by the bit sources Et0..Et4 inside it (the trim search alters e.X.et0..4
* of the instance X), its imon held by Vimon (v.X.vimon).
.include $ROOT/benches/include/cable.sp
.include $ROOT/benches/include/thresholds.sp
* the charge loop's own blocks (csa_core's children are not listed cells; a listed csa_core
* brings its extracted layout, which has no amp_out to cut)
.include $ROOT/ip/csa_amp.spice
.include $ROOT/ip/csa_feedback.spice
.include $ROOT/ip/reset_switch.spice

.subckt csa_loop_copy x a in rsw rswb vdd vss tcode=16
.param tb0={tcode-2*floor(tcode/2)} tb1={floor(tcode/2)-2*floor(tcode/4)}
.param tb2={floor(tcode/4)-2*floor(tcode/8)} tb3={floor(tcode/8)-2*floor(tcode/16)}
.param tb4={floor(tcode/16)-2*floor(tcode/32)}
Xbias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd vss master_bias
Vvref vrefs vss 0.5
Rvref vrefs vref 1k
* trim word from 1 kohm, as in the harness
Et0 t0s vss vdd vss {tb0}
Et1 t1s vss vdd vss {tb1}
Et2 t2s vss vdd vss {tb2}
Et3 t3s vss vdd vss {tb3}
Et4 t4s vss vdd vss {tb4}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Vimon imon vss 0.9
* csa_core, as ip/csa_core.spice wires it (csa_amp and csa_feedback), with amp_out cut into
* a (amplifier) and x (feedback network)
Xamp  in vcm a ib_csa byp vdd vss csa_amp
Xfb   in cal x rsw rswb vdd vss csa_feedback
Rcal  cal vss 50
* detector
Cdet in vss 1p
* what amp_out drives in the top: the follower into the cable, the two comparators
Xsf   a out ib_sf byp vdd vss source_follower
Xcab  out far vss cable
Rfar  far vss 1Meg
Cfar  far vss 15p
Vthhi vths vss {vthhi}
Rthhi vths vth_hi 10k
Vthlo vtls vss {vthlo}
Rthlo vtls vth_lo 10k
Xchi  a vth_hi chi ib_hi vdd vss window_comparator
Xclo  vth_lo a clo ib_lo vdd vss window_comparator
Xbhi  chi vss vss vdd vdd above sky130_fd_sc_hd__buf_1
Xblo  clo vss vss vdd vdd below sky130_fd_sc_hd__buf_1
.ends csa_loop_copy
