* csa_core: the drawn core of the charge-sensitive preamplifier: csa_amp, and its feedback
* network csa_feedback (Cf 52.4 fF, Ccal 50 fF, the reset switch).  Schematic files:
* ip/csa_core.spice, ip/csa_amp.spice, ip/csa_feedback.spice, ip/reset_switch.spice.
* Ports: in (detector), cal (calibration step), amp_out, vcm, rst, rst_b, ib_csa, byp (filter
* bypass from master_bias, high while its bias is not yet valid), vdd, vss.
* Read charge is negative (electrons): it moves amp_out up by |Q|/Cf.
.subckt csa_core in cal amp_out vcm rst rst_b ib_csa byp vdd vss
Xamp  in vcm amp_out ib_csa byp vdd vss csa_amp
Xfb   in cal amp_out rst rst_b vdd vss csa_feedback
* No wire-load estimates: csa_core is drawn (layout/csa_core.tcl); its wiring capacitance
* comes from the extracted layout (signoff/csa_core.toml, parasitics c).
.ends csa_core
