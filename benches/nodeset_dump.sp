nodeset_dump: the whole IP settled after power-up, code 16, reset closed: every node
* Run by `make nodeset` (crossings/crossings.toml, at tt, on the extracted core); its node
* voltages become benches/include/nodeset_op.sp (written by benches/gen_nodeset.py), the
* first guesses that the harness gives every bench's .op (doc/failures.md F29).  The point
* is taken from a transient, not from an .op: the supply ramps from 0 in 10 us, the IP
* starts up as it does in use (master bias, bias-valid timer, filter bypasses closed and
* then open again) and everything has settled by 80 us (startup bench: vcm within 1 mV
* 1.7-5.8 us after the supply), so no node is left where a failed .op would leave it.
.param code=16
.include $ROOT/benches/include/harness.sp
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcal calsrc 0 PWL(0 0 10u 0.9)
Erst rstsrc 0 vdd 0 1
.control
set num_threads=1
tran 10n 80u 0 50n uic
meas tran dump_amp_out_v find v(amp_out) at=80u
meas tran dump_vcm_v find v(xdut.vcm) at=80u
meas tran dump_vcmr_v find v(xdut.xbias.xcore.vcmr) at=80u
meas tran dump_imon_a find i(vimon) at=80u
let dump_imon_ua = dump_imon_a*1e6
echo "dump_imon_ua = $&dump_imon_ua"
* the node voltages at the end of the transient
wrnodev nodeset_op.txt
.endc
.end
