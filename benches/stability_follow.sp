stability_follow: the reset-open loop copy held by 1 ohm, first guess of the reset-open deck
* One of the stability bench's decks (measure/stability.py runs each in an ngspice of its
* own, with signoff's header and cells included before it), run first.  It measures nothing:
* it finds the operating point of benches/stability_open.sp's copy, the same copy under the
* same node names, with the DC hold at 1 ohm in place of 100 Mohm (the same DC point: the
* hold carries only the leakage into `in`, 1 pA or 0.1 mV across 100 Mohm), and writes every
* node voltage of it to stability_follow_op.txt; measure/stability.py gives them to the
* reset-open deck as nodesets.  With the mended comparator (doc/failures.md F24) the
* 100 Mohm copy's .op failed gmin and source stepping at tt and ss_cold, with or without
* guesses of its filter nodes, and the pseudo-transient left `in` 40 mV under amp_out
* (tt) or railed amp_out (1.62 V at ss_cold); the 1 ohm copy with guesses converges by
* Newton (true gmin stepping at worst), and from its point the 100 Mohm copy by plain
* Newton (F25).
* Prints: trim_code_follow, the mark follow_seed_op, stab_amp_out_follow_v,
* stab_vcm_off_follow_mv.
.param code_follow=16
.include $ROOT/benches/include/stability_loop.sp

Vdd vdd 0 {vdd}

* First guess: every node of the harness's settled IP (benches/include/nodeset_op.sp, the
* end of a power-up transient at tt, code 16: doc/failures.md F29) under the copy's names;
* measure/stability.py writes stability_follow_seed.sp from it (the extracted core's
* unlabelled nodes left out).  With the filter nodes alone (in, x, a, vcm, vcm's R_f chain,
* csa_amp's tail bias) the seed .op fell back to the pseudo-transient at tt on a copy with
* R_s at 50 kohm (amp_out railed at 0.023 V); with every node, Newton converges (F25).  A
* nodeset steers Newton's first iterations only, so the point found is the copy's own.
.include stability_follow_seed.sp
Xl x a in 0 vdd vdd 0 csa_loop_copy tcode={code_follow}
* the DC hold of the reset-open deck at 1 ohm: a unity follower (the cut's source at 0 V)
Ro_dc x in 1 noisy=0
Vi x a 0

* the copy's master_bias trimmed on its own imon (prints trim_code_follow); the search ends
* with `reset`, so its check .op starts from a fresh circuit at the chosen code with the
* guesses above
.control
set tr_params = ( code_follow )
set tr_imons = ( v.xl.vimon )
set tr_bits = ( e.xl.et )
.endc
* the way this run finds its operating point: one rung of measure/stability.py's ladder
* (rung 1: the copy rebuilt by the search's `reset`; rung 2: kept as the trials left it,
* tr_keep_circuit)
.include stability_follow_rung.sp
.include $ROOT/benches/include/trim_search.sp

.control
set num_threads=1
* The operating point written below: this .op must be Newton's (gmin stepping included),
* judged by measure/stability.py from the next line on.  The search's check .op before it,
* which only reads imon, may fall back to the pseudo-transient: at ff_hot (code 12) the
* fresh copy's first .op did, with these guesses, with the master bias's nodes from its
* own deck's operating point as well, and with the trials' circuit kept; this .op, started
* from what it left, converged by true gmin stepping (doc/failures.md F25).
echo "follow_seed_op"
op
echo "stab_amp_out_follow_v = $&v(a)"
* vcm on its reference tap (as in benches/stability_open.sp)
let vcm_off_mv = 1000*(v(xl.vcm) - v(xl.xbias.xcore.vcmr))
echo "stab_vcm_off_follow_mv = $&vcm_off_mv"
* every node voltage of this operating point: the reset-open deck's first guess
set width=1000
print all > stability_follow_op.txt
.endc
.end
