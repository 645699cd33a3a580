stability_closed: loop gain of the charge loop, reset closed (feedback through R_s, DR1)
* One of the stability bench's four decks (measure/stability.py runs each in an ngspice
* of its own, with signoff's header and cells included before it): each loop is a circuit
* of its own, with its own trim search and its own .op (doc/failures.md F25).
* The loop copy (benches/include/stability_loop.sp) is cut at amp_out, its reset switch
* closed (rsw at vdd); the probe and the phase margin as in benches/stability_open.sp
* (Tian's double injection, checked by tests/cases/tian_check.sp).
* Runs after benches/stability_open.sp, whose operating point is its first guess (below).
* Prints: trim_code_closed, stab_amp_out_closed_v, stab_vcm_off_closed_mv, csa_reset_pm_deg, csa_reset_fc_mhz,
* csa_reset_loop_gain_10hz_db.
.param code_closed=16
.include $ROOT/benches/include/stability_loop.sp

Vdd vdd 0 {vdd}

Xl x a in vdd 0 vdd 0 csa_loop_copy tcode={code_closed}
Vi x a 0 ac 1
Ii 0 x 0 ac 0

* First guess: every node at its voltage in the reset-open copy's operating point (the same
* copy, node names and trim search; measure/stability.py writes stability_closed_seed.sp
* from benches/stability_open.sp's stability_open_op.txt).  A nodeset steers Newton's first
* iterations only, so the point found is this circuit's own.  With nodesets of in, x and a
* alone, the .op runs at ss_cold (code 20) failed gmin and source stepping and the
* pseudo-transient landed on a second state, amp_out 0.61 V in place of 0.28 V, with a
* 41.5 deg margin read around it (doc/failures.md F25).
.include stability_closed_seed.sp

* the copy's master_bias trimmed on its own imon (prints trim_code_closed); the search ends
* with `reset`, so its check .op and the .op below start from a fresh copy at the chosen
* code with the first guess above (as the reset-open deck, doc/failures.md F25)
.control
set tr_params = ( code_closed )
set tr_imons = ( v.xl.vimon )
set tr_bits = ( e.xl.et )
.endc
* the follower's trim word (tr_given, written by measure/stability.py): the copy is set to
* it, rebuilt and checked, with no trials of its own, so that it starts from the
* operating point of the same copy at the same word (doc/failures.md F25)
.include stability_closed_rung.sp
.include $ROOT/benches/include/trim_search.sp

.control
set num_threads=1
* the operating point of the analyses below, judged from the mark on (as in
* benches/stability_open.sp: the search's check .op, which only reads imon, may fall back)
echo "closed_meas_op"
op
echo "stab_amp_out_closed_v = $&v(a)"
* vcm on its reference tap (as in benches/stability_open.sp)
let vcm_off_mv = 1000*(v(xl.vcm) - v(xl.xbias.xcore.vcmr))
echo "stab_vcm_off_closed_mv = $&vcm_off_mv"
ac dec 40 1 3e9
* the first injection's plot (the trim's .op runs shift the plot numbers)
set acp = $curplot
let vx1 = v(x)
let ip1 = i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 3e9
let t = -1/(1-1/(2*({$acp}.ip1*v(x) - {$acp}.vx1*i(vi)) + {$acp}.vx1 + i(vi)))
let tdb = vdb(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac ph find tph at=fc
meas ac t0 find tdb at=10
* 180 + phase, brought into (-180, 180]: the unwrapped phase may start a turn away
let pm = 180 + ph - 360*floor((360 + ph)/360)
let fc_mhz = fc/1e6
echo "csa_reset_pm_deg = $&pm"
echo "csa_reset_fc_mhz = $&fc_mhz"
echo "csa_reset_loop_gain_10hz_db = $&t0"
.endc
.end
