// reset_ctrl_model -- cycle-level behavioural model of the reset controller,
// for the logic bench only (not synthesised). Written from the controller's
// description in the architecture, not from rtl/reset_ctrl.sv:
//
//   - the hold inputs (rst_n low; bias_invalid high) are asserted
//     asynchronously, each on its own, and released through 2 flops once
//     every one of them has ended;
//   - the request levels (above, below, req) pass through 2 flops, cleared
//     while the controller is held;
//   - at a rising clock edge with inhibit low and a synchronised request
//     high, a pulse of P = PULSE_CYCLES clocks starts; inhibit covers the
//     pulse and H = HOLDOFF_CYCLES clocks after it;
//   - while held, rst_pulse and inhibit are high; the state on release is
//     that of a pulse just started, so one full pulse follows.
//
// The sequencer is one number, L: the rising edges until inhibit falls.
//   start or hold:  L = P + H
//   each edge:      L = L - 1     while L > 0
//   outputs:        rst_pulse = (L > H),  inhibit = (L > 0)
// So rst_pulse falls P edges after the start and inhibit H edges later; a
// request still high when inhibit falls starts the next pulse one edge later.
//
// NHOLD hold inputs (active low) and NREQ request inputs, as vectors, so a
// further source is a change of width in the bench.

`timescale 1ns/1ps

module reset_ctrl_model #(
    parameter int PULSE_CYCLES   = 10,
    parameter int HOLDOFF_CYCLES = 20,
    parameter int NHOLD          = 2,   // {~bias_invalid, rst_n}
    parameter int NREQ           = 3    // {req, below, above}
) (
    input  logic             clk,
    input  logic [NHOLD-1:0] hold_n,
    input  logic [NREQ-1:0]  reqs,
    output logic             rst_pulse,
    output logic             inhibit
);

    localparam int P = PULSE_CYCLES;
    localparam int H = HOLDOFF_CYCLES;

    // Asynchronous assertion: any hold input low.
    wire hold_any_n = &hold_n;

    // Synchronous release: held until two edges have seen every hold high.
    logic [1:0] release_sync;
    always @(posedge clk or negedge hold_any_n)
        if (!hold_any_n) release_sync <= 2'b00;
        else             release_sync <= {release_sync[0], 1'b1};
    wire held = !release_sync[1];

    // Request levels, two flops each; cleared while held.
    logic [NREQ-1:0] req_s1, req_s2;
    always @(posedge clk or posedge held)
        if (held) begin
            req_s1 <= '0;
            req_s2 <= '0;
        end else begin
            req_s1 <= reqs;
            req_s2 <= req_s1;
        end
    wire requested = |req_s2;

    // Sequencer: L edges until inhibit falls.
    integer L;   // 4-state: unknown until the first hold or edge
    always @(posedge clk or posedge held)
        if (held)                   L <= P + H;
        else if (L > 0)             L <= L - 1;
        else if (requested)         L <= P + H;

    assign rst_pulse = (L > H);
    assign inhibit   = (L > 0);

endmodule
