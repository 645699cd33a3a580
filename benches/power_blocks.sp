power_blocks: supply current and power of each block of the IP, idle, at the trimmed code
* The whole IP in the harness, with the top replaced by a copy that has a 0 V ammeter in
* each instance's supply (benches/gen_top_ammeters.py writes it into build/power_blocks/ at
* run time: `make power-blocks`; it is included first, so ngspice keeps it and ignores the
* harness's .include of the top).  Idle: no signal, detector leakage on, the reset closed
* (rst high, as the controller holds it while rst_n is low); the switch carries no DC
* current, so the supply currents are those of the idle channel with the reset open too.
* One .op at the trimmed code; the power bench (benches/power.sp) gives the row's figure
* from a settled transient, and this deck's total is set beside it in the record.
* Figures: idd_<block>_ua and p_<block>_mw for master_bias, csa_core, source_follower,
* the two comparators (chi: above, clo: below) and the kit cells (the five together), and
* p_total_mw.  A pseudo-transient fallback of the .op is read from the log by the record.
.include $ROOT/build/power_blocks/top_ammeters.spice
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
Ileak in 0 10p
Vcal calsrc 0 0.9
Vrst rstsrc 0 {vdd}

* the trim procedure first (.op runs only): the point below is at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.control
set num_threads=1
echo "power_blocks_op"
op
let vs = v(vdd)
let i_bias = i(v.xdut.vam_xbias)
let i_core = i(v.xdut.vam_xcore)
let i_sf = i(v.xdut.vam_xsf)
let i_chi = i(v.xdut.vam_xchi)
let i_clo = i(v.xdut.vam_xclo)
let i_cells = i(v.xdut.vam_xbhi) + i(v.xdut.vam_xblo) + i(v.xdut.vam_xr1) + i(v.xdut.vam_xr2) + i(v.xdut.vam_xr3)
let i_all = -i(vdd)
let idd_master_bias_ua = 1e6*i_bias
let idd_csa_core_ua = 1e6*i_core
let idd_source_follower_ua = 1e6*i_sf
let idd_comparator_hi_ua = 1e6*i_chi
let idd_comparator_lo_ua = 1e6*i_clo
let idd_kit_cells_ua = 1e6*i_cells
let p_master_bias_mw = 1e3*vs*i_bias
let p_csa_core_mw = 1e3*vs*i_core
let p_source_follower_mw = 1e3*vs*i_sf
let p_comparators_mw = 1e3*vs*(i_chi + i_clo)
let p_kit_cells_mw = 1e3*vs*i_cells
let p_total_mw = 1e3*vs*i_all
let p_unassigned_mw = p_total_mw - (p_master_bias_mw + p_csa_core_mw + p_source_follower_mw + p_comparators_mw + p_kit_cells_mw)
echo "idd_master_bias_ua = $&idd_master_bias_ua"
echo "idd_csa_core_ua = $&idd_csa_core_ua"
echo "idd_source_follower_ua = $&idd_source_follower_ua"
echo "idd_comparator_hi_ua = $&idd_comparator_hi_ua"
echo "idd_comparator_lo_ua = $&idd_comparator_lo_ua"
echo "idd_kit_cells_ua = $&idd_kit_cells_ua"
echo "p_master_bias_mw = $&p_master_bias_mw"
echo "p_csa_core_mw = $&p_csa_core_mw"
echo "p_source_follower_mw = $&p_source_follower_mw"
echo "p_comparators_mw = $&p_comparators_mw"
echo "p_kit_cells_mw = $&p_kit_cells_mw"
echo "p_unassigned_mw = $&p_unassigned_mw"
echo "p_total_mw = $&p_total_mw"
.endc
.end
