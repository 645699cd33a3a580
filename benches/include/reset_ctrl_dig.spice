* reset_ctrl_dig -- the reset controller (rtl/reset_ctrl.sv) as an ngspice
* d_cosim instance running the Icarus image build/rtl/reset_ctrl.vvp.
*
* Build first, from the project root:  make -f rtl/Makefile
* A deck needs only:
*   .param vdd=1.8
*   .include <root>/benches/include/reset_ctrl_dig.spice
*   xrc clk rst_n bias_invalid above below req rst_pulse inhibit vdd vss reset_ctrl_dig
* The .vvp path lives in build/rtl/reset_ctrl_model.spice, written by the
* Makefile with the absolute path; ngspice resolves the relative .include
* below against this file's folder, so decks run from any folder.
*
* Levels: inputs switch at vdd/2 above vss; outputs swing 0 .. vdd (from
* .param vdd, which the bench defines) referred to ground, so vss must be 0 V.
* The outputs are ideal sources: load them with the real switch gates.
* The controller keeps the bench's {vdd} whatever the IP's supply does: an input
* from the IP (above, below, bias_invalid: kit buffers on the IP's vdd) reads low
* while that supply is under vdd/2, as in a supply drop-out.

.subckt reset_ctrl_dig clk rst_n bias_invalid above below req rst_pulse inhibit vdd vss

.include ../../build/rtl/reset_ctrl_model.spice

* Analog -> digital: one threshold at vdd/2 (in_low = in_high, so no X band).
* 100 ps event delay: the input buffer of the standard cells.
ain [%vd(bias_invalid vss) %vd(req vss) %vd(below vss) %vd(above vss) %vd(rst_n vss)
+   %vd(clk vss)] [d_bias_invalid d_req d_below d_above d_rst_n d_clk] rc_adc
.model rc_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+   rise_delay=100p fall_delay=100p

* The Verilog: input vector din[5:0], output vector dout[1:0], MSB first.
adut [d_bias_invalid d_req d_below d_above d_rst_n d_clk] [d_inhibit d_pulse] reset_ctrl_vvp

* Clock-to-output of the flops and output buffers: 1 ns, set on purpose.
apulse_dly d_pulse d_pulse_o rc_dly
ainhib_dly d_inhibit d_inhibit_o rc_dly
.model rc_dly d_buffer rise_delay=1n fall_delay=1n
+   input_load=1p

* Digital -> analog: 0 .. vdd, 1 ns edges (a small cell into the switch
* gates); an X shows as vdd/2 so it cannot hide.
aout [d_pulse_o d_inhibit_o] [rst_pulse inhibit] rc_dac
.model rc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+   input_load=1p t_rise=1n t_fall=1n

.ends reset_ctrl_dig
