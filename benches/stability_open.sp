stability_open: loop gain of the charge loop, reset open, 1 pF detector
* One of the stability bench's four decks (measure/stability.py runs each in an ngspice
* of its own, with signoff's header and cells included before it): each loop is a circuit
* of its own, with its own trim search and its own .op (doc/failures.md F25: the three
* loops in one circuit had no joint operating point at ss_cold).
* The loop copy (benches/include/stability_loop.sp) is cut at amp_out: x on the feedback
* network's side, a on the amplifier's.  Tian's double injection: Vi with + on the network
* side, Ii into the network side; T = -1/(1 - 1/(2(ip1 vx2 - vx1 ip2) + vx1 + ip2)),
* checked on a loop with a known answer by tests/cases/tian_check.sp
* (tests/test_stability_probe.py).  The phase margin is 180 deg plus the phase of T where
* |T| first falls through 1, taken into (-180, 180] deg.
* Runs after benches/stability_follow.sp, whose operating point is its first guess (below).
* Prints: trim_code_open, stab_amp_out_open_v, stab_vcm_off_open_mv, csa_pm_deg, csa_fc_mhz,
* csa_loop_gain_1khz_db; writes every node voltage of its operating point to
* stability_open_op.txt, from which measure/stability.py writes the nodesets of
* benches/stability_closed.sp (the same copy under the same node names).
.param code_open=16
.include $ROOT/benches/include/stability_loop.sp

Vdd vdd 0 {vdd}

* DC hold: 100 Mohm from amp_out to in, so the operating point is the one of a unity
* follower, as with the reset closed.  Its pole with Cf, 1/(2 pi 100M 52f) = 31 kHz, is
* three decades under the 15-26 MHz crossover, where it moves the loop gain's phase by
* under 0.1 deg; it lowers the loop gain under 31 kHz (csa_loop_gain_1khz_db is read with
* it).  A 1 Gohm hold left the operating point to a 1 Gohm x 1 pF node: at ss_cold,
* trimmed to code 20, Newton failed and the pseudo-transient landed on the railed state; a
* 1 MH inductor held the point in Newton but, being open over the pseudo-transient's time
* scale, railed it whenever Newton failed (doc/failures.md F25).
* First guess: every node at its voltage in the operating point of the same copy held by
* 1 ohm, a unity follower (benches/stability_follow.sp, run before this deck;
* measure/stability.py writes stability_open_seed.sp from its stability_follow_op.txt).
* With nodesets of in, x and a alone, or with the filter-node guesses of the harness as
* well, this copy's .op runs failed gmin and source stepping at tt and ss_cold once the
* comparator was mended (F24) and the pseudo-transient left `in` 40 mV under amp_out (tt)
* or railed amp_out (ss_cold); from the follower's point they converge by plain Newton.  A
* nodeset steers Newton's first iterations only, so the point found is this circuit's own.
.include stability_open_seed.sp
Xl x a in 0 vdd vdd 0 csa_loop_copy tcode={code_open}
Ro_dc x in 100Meg noisy=0
Vi x a 0 ac 1
Ii 0 x 0 ac 0

* the copy's master_bias trimmed on its own imon (prints trim_code_open); the search ends
* with `reset`, so its check .op and the .op below start from a fresh copy at the chosen
* code with the first guess above.  Kept as the trials left it (tr_keep_circuit), the copy's
* .op converged by plain Newton but left vcm's R_f chain unsettled: vcm 0.2499 V on vcmr
* 0.2800 V, amp_out 0.2500 V (tt, seeded from the follower); rebuilt, 0.2800 / 0.2800 V
* (doc/failures.md F25).
.control
set tr_params = ( code_open )
set tr_imons = ( v.xl.vimon )
set tr_bits = ( e.xl.et )
.endc
* the follower's trim word (tr_given, written by measure/stability.py): the copy is set to
* it, rebuilt and checked, with no trials of its own, so that it starts from the
* operating point of the same copy at the same word (doc/failures.md F25)
.include stability_open_rung.sp
.include $ROOT/benches/include/trim_search.sp

.control
set num_threads=1
* the operating point of the analyses below: this .op must be Newton's (gmin stepping
* included), judged by measure/stability.py from the mark on; the search's check .op before
* it, which only reads imon, may fall back to the pseudo-transient (at ff_hot, code 12, the
* fresh copy's check .op did, seeded from the follower's point at code 11; this .op then
* converged by true gmin stepping: doc/failures.md F25)
echo "open_meas_op"
op
echo "stab_amp_out_open_v = $&v(a)"
* vcm on its reference tap: every junction on vcm sits in the p-well at vcmr, so at DC no
* current flows in the R_f chain and vcm is vcmr (measure/stability.py: within 1 mV)
let vcm_off_mv = 1000*(v(xl.vcm) - v(xl.xbias.xcore.vcmr))
echo "stab_vcm_off_open_mv = $&vcm_off_mv"
* every node voltage of this operating point: the reset-closed deck's first guess
set width=1000
print all > stability_open_op.txt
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
meas ac t0 find tdb at=1e3
* 180 + phase, brought into (-180, 180]: the unwrapped phase may start a turn away
let pm = 180 + ph - 360*floor((360 + ph)/360)
let fc_mhz = fc/1e6
echo "csa_pm_deg = $&pm"
echo "csa_fc_mhz = $&fc_mhz"
echo "csa_loop_gain_1khz_db = $&t0"
.endc
.end
