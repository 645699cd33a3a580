// reset_ctrl_cosim -- top level of reset_ctrl for ngspice d_cosim (Icarus).
//
// d_cosim maps the digital nodes of its instance onto the ports of the one
// top-level module, in declaration order, most significant bit first. One
// input vector and one output vector keep that map in a single place:
//
//   a<name> [bias_invalid req below above rst_n clk] [inhibit rst_pulse] <model>
//
// The time unit sets the co-simulation tick (1 ns): Verilog events land on
// whole nanoseconds of SPICE time.

`timescale 1ns/1ps

module reset_ctrl_cosim #(
    parameter int PULSE_CYCLES   = 10,
    parameter int HOLDOFF_CYCLES = 20
) (
    input  wire [5:0] din,   // {bias_invalid, req, below, above, rst_n, clk}
    output wire [1:0] dout   // {inhibit, rst_pulse}
);

    reset_ctrl #(
        .PULSE_CYCLES  (PULSE_CYCLES),
        .HOLDOFF_CYCLES(HOLDOFF_CYCLES)
    ) u_ctrl (
        .clk         (din[0]),
        .rst_n       (din[1]),
        .bias_invalid(din[5]),
        .above       (din[2]),
        .below       (din[3]),
        .req         (din[4]),
        .rst_pulse   (dout[0]),
        .inhibit     (dout[1])
    );

endmodule
