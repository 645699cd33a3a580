nodeset_dump: the whole IP settled after power-up at the trimmed code, reset closed: every node
* Run by `make nodeset` (crossings/crossings.toml) on the extracted core at each process,
* supply and resistor corner of the eight corners (tt, ss_cold, ff_hot, ss_cold_plow,
* ff_hot_lowv, ff_hot_phigh; doc/failures.md F37); its node voltages become benches/include/nodeset_op.sp (written by
* benches/gen_nodeset.py), the first guesses that the harness gives every bench's .op
* (doc/failures.md F29, F32).  The trim search runs first (.op runs only), so the point is at
* the code a bench at that corner picks.  The point is taken from a transient, not from an
* .op: the supply ramps from 0 in 10 us, the IP starts up as it does in use (master bias,
* bias-valid timer, filter bypasses closed and then open again) and everything has settled
* by 80 us (startup bench: vcm within 1 mV 1.7-5.8 us after the supply), so no node is left
* where a failed .op would leave it.
.param code=16
.include $ROOT/benches/include/harness.sp
* no first guesses from benches/include/nodeset_op.sp: this deck writes them, and after a
* change of the circuit the old file may name nodes that no longer exist, on which ngspice
* stops (doc/failures.md F32); the search's .op runs read imon only, and the transient
* starts from zero (uic)
* a plain DC supply for the trim search's .op runs; the ramp is put on it by `alter` just
* before the transient (as in benches/startup.sp, doc/failures.md F27)
Vdd vdd 0 {vdd}
Ecal calsrc 0 vdd 0 {0.9/vdd}
Erst rstsrc 0 vdd 0 1
.include $ROOT/benches/include/trim_search.sp
.control
set num_threads=1
let vsup = v(vdd)
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
tran 10n 3m 0 5u uic
meas tran dump_amp_out_v find v(amp_out) at=3m
meas tran dump_vcm_v find v(xdut.vcm) at=3m
meas tran dump_vcmr_v find v(xdut.xbias.xcore.vcmr) at=3m
meas tran dump_imon_a find i(vimon) at=3m
let dump_imon_ua = dump_imon_a*1e6
echo "dump_imon_ua = $&dump_imon_ua"
* the node voltages at the end of the transient
wrnodev nodeset_op.txt
.endc
.end
