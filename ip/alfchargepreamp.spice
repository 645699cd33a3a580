* alfchargepreamp: top level of one channel.  Not a listed cell: benches .include it.
* Ports: vdd vss in cal out amp_out vref imon t0..t4 vth_hi vth_lo above below rst
*   bias_invalid
*   in      detector input            cal     calibration step into Ccal
*   out     follower output (cable)   amp_out core output (test point, left open)
*   vref    0.50 V bias reference     imon    master-current monitor (held at 0.9 V)
*   t0..t4  trim word, code 16 nominal
*   vth_hi, vth_lo  window thresholds; above, below  comparator outputs
*   rst     reset request from the controller (high = switch closed)
*   bias_invalid  master_bias's byp (high while the bias is not valid and every filter
*           bypass is closed), buffered: a hold input of the reset controller, which
*           keeps the switch closed while it is high and for one pulse after it falls
* Needs the kit's sky130_fd_sc_hd cells (inv_1, buf_1); the benches simulate their extracted
* layout (signoff/alfchargepreamp.toml).
.subckt alfchargepreamp vdd vss in cal out amp_out vref imon t0 t1 t2 t3 t4 vth_hi vth_lo
+ above below rst bias_invalid
Xbias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd vss master_bias
Xcore in cal amp_out vcm rst_i rst_bi ib_csa byp vdd vss csa_core
Xsf   amp_out out ib_sf byp vdd vss source_follower
* above: amp_out past vth_hi; below: amp_out under vth_lo
Xchi  amp_out vth_hi chi ib_hi vdd vss window_comparator
Xclo  vth_lo amp_out clo ib_lo vdd vss window_comparator
* kit cells: comparator outputs buffered to the pins
Xbhi  chi vss vss vdd vdd above sky130_fd_sc_hd__buf_1
Xblo  clo vss vss vdd vdd below sky130_fd_sc_hd__buf_1
* kit cell: byp buffered to its pin (a minimum buffer: the pin drives the controller's
* input, a few fF; byp's own 50 fF wire estimate in master_bias covers the extra stub)
Xbbv  byp vss vss vdd vdd bias_invalid sky130_fd_sc_hd__buf_1
* switch drive: rst_i = rst through two inverters, rst_bi = its complement through
* inverter + buffer (three stages); the skew is one gate (tens of ps), far under R_s*Cf
Xr1   rst  vss vss vdd vdd rn  sky130_fd_sc_hd__inv_1
Xr2   rn   vss vss vdd vdd rst_i sky130_fd_sc_hd__inv_1
Xr3   rn   vss vss vdd vdd rst_bi sky130_fd_sc_hd__buf_1
Cw_rst  rst_i  vss 5f  $ wire-load estimate
Cw_rstb rst_bi vss 5f  $ wire-load estimate
.ends alfchargepreamp
