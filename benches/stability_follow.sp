stability_follow: the reset-open loop copy held by 1 ohm, first guess of the reset-open deck
* One of the stability bench's decks (measure/stability.py runs each in an ngspice of its
* own, with signoff's header and cells included before it), run first.  It measures nothing:
* it finds the operating point of benches/stability_open.sp's copy, the same copy under the
* same node names, with the DC hold at 1 ohm in place of 100 Mohm (the same DC point: the
* hold carries only the leakage into `in`, 1 pA or 0.1 mV across 100 Mohm), and writes every
* node voltage of it to stability_follow_op.txt; measure/stability.py gives them to the
* reset-open deck as nodesets.  With the mended comparator (doc/failures.md F24) the
* 100 Mohm copy's .op failed gmin and source stepping at tt and ss_cold, with or without
* the filter-node guesses below, and the pseudo-transient left `in` 40 mV under amp_out
* (tt) or railed amp_out (1.62 V at ss_cold); the 1 ohm copy with these guesses converges
* by true gmin stepping, and from its point the 100 Mohm copy by plain Newton (F25).
* Prints: trim_code_follow, the mark follow_seed_op, stab_amp_out_follow_v.
.param code_follow=16
.include $ROOT/benches/include/stability_loop.sp

Vdd vdd 0 {vdd}

* first guesses of the nodes behind very small conductances, as the harness's
* (benches/include/nodeset.sp, F29), under the copy's names: the charge loop at its balance,
* vcm's R_f chain at its tap, csa_amp's filtered tail bias and its tail
.nodeset v(in)=0.28 v(x)=0.28 v(a)=0.28 v(xl.vcm)=0.28
.nodeset v(xl.xbias.xcore.vcmr)=0.28 v(xl.xbias.xcore.gpr)=0.56
.nodeset v(xl.xbias.xcore.rf1)=0.28 v(xl.xbias.xcore.rf2)=0.28 v(xl.xbias.xcore.rf3)=0.28
.nodeset v(xl.xbias.xcore.rf4)=0.28 v(xl.xbias.xcore.rf5)=0.28 v(xl.xbias.xcore.rf6)=0.28
.nodeset v(xl.xbias.xcore.rf7)=0.28 v(xl.xbias.xcore.rf8)=0.28 v(xl.xbias.xcore.rf9)=0.28
.nodeset v(xl.xbias.xcore.rf10)=0.28 v(xl.xbias.xcore.rf11)=0.28
.nodeset v(xl.xamp.vbt)=0.72 v(xl.xamp.vbtf)=0.72 v(xl.xamp.tail)=1.27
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
* every node voltage of this operating point: the reset-open deck's first guess
set width=1000
print all > stability_follow_op.txt
.endc
.end
