// reset_ctrl -- reset-switch controller for the alfchargepreamp feedback
// capacitor.
//
// A pulse of PULSE_CYCLES clocks on rst_pulse closes the reset switch across
// the feedback capacitor. It is requested by the window comparators (above,
// below: output out of range) or by the host (req). The requests are levels:
// while inhibit is low, any synchronised request that is high starts a pulse
// on the next clock edge. inhibit covers the pulse and HOLDOFF_CYCLES after
// it, so the preamp can settle; a request level still high when inhibit falls
// starts the next pulse one clock later.
//
// Two hold sources keep the switch closed: rst_n low (the host) and
// bias_invalid high (master_bias's byp, through a kit buffer: the bias is not
// valid and every filter bypass of the IP is closed, at power-up, after a
// supply drop under 1.5 V or after a trim write). Either is asserted
// asynchronously and released through one 2-flop reset synchroniser. While
// the internal reset is active rst_pulse is high (switch closed) and inhibit
// is high; after its release exactly one full pulse of PULSE_CYCLES clocks
// follows, then the hold-off. rst_pulse therefore falls on the
// (PULSE_CYCLES+2)th rising clock edge after the last hold source ends
// (rst_n rises, or bias_invalid falls): the switch opens only once the
// filters have been running for one pulse.
//
// Cycle budget (PULSE_CYCLES=P, HOLDOFF_CYCLES=H):
//   request high -> rst_pulse rises : 2-3 clocks (synchroniser)
//   hold ends -> rst_pulse falls    : P+2 clock edges (11-12 clocks)
//   rst_pulse width                 : P clocks
//   inhibit width                   : P+H clocks
//   repeat period, request held     : P+H+1 clocks
// All flops have an asynchronous reset, so no X is left after reset. (In an
// event simulator a hold that starts asserted with no edge resets the flops on
// the first clock edge; d_cosim drives the inputs from X to 0 at time 0,
// which is an edge.)

`timescale 1ns/1ps

module reset_ctrl #(
    parameter int PULSE_CYCLES   = 10,  // 10 x 50 ns = 500 ns at 20 MHz
    parameter int HOLDOFF_CYCLES = 20   // 20 x 50 ns = 1 us settling
) (
    input  logic clk,
    input  logic rst_n,         // host hold, asynchronous, active low
    input  logic bias_invalid,  // bias hold (byp), asynchronous, active high
    input  logic above,         // comparator: output above window (async)
    input  logic below,         // comparator: output below window (async)
    input  logic req,           // host reset request (async)
    output logic rst_pulse,     // high = reset switch closed
    output logic inhibit        // high = new requests ignored
);

    localparam int TOTAL = PULSE_CYCLES + HOLDOFF_CYCLES;
    localparam int CW    = (TOTAL > 1) ? $clog2(TOTAL) : 1;

    // synthesis translate_off
    initial begin
        if (PULSE_CYCLES < 1)
            $fatal(1, "reset_ctrl: PULSE_CYCLES must be at least 1");
        if (HOLDOFF_CYCLES < 0)
            $fatal(1, "reset_ctrl: HOLDOFF_CYCLES must not be negative");
    end
    // synthesis translate_on

    // Reset synchroniser: asynchronous assertion, synchronous release, of
    // both hold sources at once (one gate in front of its two flops).
    wire hold_n = rst_n & ~bias_invalid;
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) rst_sync <= 2'b00;
        else         rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_int_n = rst_sync[1];

    // 2-flop synchronisers on the asynchronous request levels.
    logic [2:0] req_meta, req_sync;  // {req, below, above}
    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            req_meta <= 3'b000;
            req_sync <= 3'b000;
        end else begin
            req_meta <= {req, below, above};
            req_sync <= req_meta;
        end
    end
    wire trigger = |req_sync;

    // Pulse / hold-off sequencer. cnt counts clocks since the pulse started.
    logic [CW-1:0] cnt;
    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            // Held in reset: switch closed, sequencer armed at pulse start.
            rst_pulse <= 1'b1;
            inhibit   <= 1'b1;
            cnt       <= '0;
        end else if (inhibit) begin
            cnt <= cnt + 1'b1;
            if (cnt == CW'(PULSE_CYCLES - 1))
                rst_pulse <= 1'b0;
            if (cnt == CW'(TOTAL - 1)) begin
                inhibit <= 1'b0;
                cnt     <= '0;
            end
        end else if (trigger) begin
            rst_pulse <= 1'b1;
            inhibit   <= 1'b1;
            cnt       <= '0;
        end
    end

endmodule
