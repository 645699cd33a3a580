# reset_ctrl: constraints for the stock flow (flow/config.mk) and for flow/report.tcl.
# Times in ns, loads in pF (sky130_fd_sc_hd Liberty units).

# The bench clock: 20 MHz (architecture, reset_ctrl row).
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and the tree's skew estimate before the tree exists.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# On-chip variation: 5 % on every cell and net delay, late 1.05 and early 0.95.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# Asynchronous inputs. Each enters a 2-flop synchroniser in the RTL: rst_n and
# bias_invalid (the two hold sources, through one gate) reset rst_sync (asynchronous
# assertion, release through its second stage), and above, below and req feed req_meta,
# whose outputs are sampled again by req_sync. They have no phase relation to clk, so a
# hold (or removal) check against clk means nothing: it is removed. A setup check against
# clk means nothing either, but the wire from the pin to the first stage is kept short by
# a bound, a tenth of the period, so that the synchroniser keeps nearly a full period for
# metastability to resolve and the three request bits reach their first stages within a
# few ns of each other.
# A new asynchronous input goes into this list; it must enter a 2-flop synchroniser in
# the RTL first.
set async_inputs [get_ports {rst_n bias_invalid above below req}]
set async_max_ns 5.0
set_input_delay 0.0 -clock clk $async_inputs
# Bound from the pins to the first synchroniser stages (the only loads of these ports).
set_max_delay $async_max_ns -ignore_clock_latency -from $async_inputs
# No hold or removal relation to clk for asynchronous pins.
set_false_path -hold -from $async_inputs

# Outputs: rst_pulse and inhibit drive the kit's inverters and buffers that make the
# reset switch's rst and rst_b (a few fF each, plus wire), and the host's read of
# inhibit. 20 % of the period is kept for those, as an output delay against clk.
set outputs [get_ports {rst_pulse inhibit}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs

# Drivers: the comparators' and master_bias's outputs (kit buffers in the top) and the
# host's logic, as a kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n bias_invalid above below req}]
set_max_transition 1.5 [current_design]
