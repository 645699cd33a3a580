// reset_ctrl_xcheck -- the reset test of rtl/reset_ctrl.sv: from Icarus's
// all-X state, with a hold asserted (rst_n low or bias_invalid high),
// rst_pulse and inhibit must be known (0 or 1, not X or Z) at every clock
// after the assertion and through the release, also while the request inputs
// and the other hold input are X or Z.
//
// Six instances, each from time 0 with every variable X:
//   0  rst_n driven low at 1 ns (an edge from X); above, below, req and
//      bias_invalid X until the release; clock X until its first edge
//   1  rst_n X until it is asserted in the middle of the third clock period;
//      the request inputs and bias_invalid Z until the release
//   2  rst_n driven low at time 0 (the flops may not see that as an edge:
//      the first clock edge resets them); the request inputs a mix of X, Z
//      and 1, bias_invalid 1, known at the release
//   3  a run with known inputs, a request (below), then rst_n asserted
//      (inside its pulse where P >= 3), the request inputs X through the
//      hold, known again at the release
//   4  bias_invalid driven high at 1 ns, rst_n high from time 0 (never
//      asserted): the bias hold as the only reset at power-up; the request
//      inputs X until the release
//   5  a run with known inputs, a request (above), then bias_invalid
//      asserted (inside its pulse where P >= 3), the request inputs and rst_n
//      X through the hold, known again at the release
// Each output is sampled a quarter and three quarters of a period after every
// rising edge from the first edge at or after the assertion (and 1 ps after a
// hold input asserts) until 2(P+H)+12 clocks after the release. Every unknown
// sample is counted in `unknown` and described on a line of its own.

`timescale 1ns/1ps

module reset_ctrl_xcheck #(
    parameter int PULSE_CYCLES   = 10,
    parameter int HOLDOFF_CYCLES = 20
) (
    output int unknown,
    output int samples,
    output bit done
);

    localparam int  P = PULSE_CYCLES;
    localparam int  H = HOLDOFF_CYCLES;
    localparam int  N = 6;
    localparam real T = 50.0;
    localparam int  HOLD_CLOCKS = 5;
    localparam int  AFTER       = 2 * (P + H) + 12;

    logic clk;                       // X until its first edge at T/2
    initial begin
        #(T / 2) clk = 1'b1;
        forever #(T / 2) clk = ~clk;
    end

    logic       rst_n [N];
    logic       bv    [N];           // bias_invalid
    logic [2:0] rq    [N];           // {req, below, above}
    wire        pulse [N];
    wire        inh   [N];
    bit [N-1:0] watch;               // sampling on
    bit [N-1:0] fin;

    for (genvar k = 0; k < N; k++) begin : inst
        reset_ctrl #(.PULSE_CYCLES(P), .HOLDOFF_CYCLES(H)) dut (
            .clk         (clk),
            .rst_n       (rst_n[k]),
            .bias_invalid(bv[k]),
            .above       (rq[k][0]),
            .below       (rq[k][1]),
            .req         (rq[k][2]),
            .rst_pulse   (pulse[k]),
            .inhibit     (inh[k])
        );

        task automatic sample(input string when);
            samples += 2;
            if ($isunknown(pulse[k])) begin
                unknown++;
                $display("UNKNOWN P%0d/H%0d instance %0d at %0.3f ns (%s): rst_pulse %b",
                         P, H, k, $realtime, when, pulse[k]);
            end
            if ($isunknown(inh[k])) begin
                unknown++;
                $display("UNKNOWN P%0d/H%0d instance %0d at %0.3f ns (%s): inhibit %b",
                         P, H, k, $realtime, when, inh[k]);
            end
        endtask

        always @(posedge clk) if (watch[k]) begin
            #(T / 4) sample("a quarter period after an edge");
            #(T / 2) sample("three quarters of a period after an edge");
        end

        always @(negedge rst_n[k]) begin
            #0.001 if (watch[k]) sample("1 ps after rst_n fell");
        end

        always @(posedge bv[k]) begin
            #0.001 if (watch[k]) sample("1 ps after bias_invalid rose");
        end
    end

    initial begin
        unknown = 0;
        samples = 0;
        done    = 0;
    end

    // wait for the first rising edge at or after now, then watch
    task automatic watch_from_next_edge(input int k);
        @(posedge clk);
        watch[k] = 1;
    endtask

    task automatic release_and_watch(input int k, input real off);
        repeat (HOLD_CLOCKS) @(posedge clk);
        #(off);
        rst_n[k] = 1'b1;
        bv[k]    = 1'b0;
        rq[k]    = 3'b000;
        repeat (AFTER) @(posedge clk);
        #(T * 0.9);
        watch[k] = 0;
        fin[k]   = 1;
    endtask

    // 0: asserted at 1 ns, requests X
    initial begin
        #1 rst_n[0] = 1'b0;
        watch_from_next_edge(0);
        release_and_watch(0, 0.4 * T);
    end

    // 1: asserted in the middle of the third period, requests Z
    initial begin
        rq[1] = 3'bzzz;
        bv[1] = 1'bz;
        #(2.5 * T + T / 2) rst_n[1] = 1'b0;
        watch[1] = 1;
        watch_from_next_edge(1);
        release_and_watch(1, 0.65 * T);
    end

    // 2: low from time 0; the first clock edge resets
    initial begin
        rst_n[2] = 1'b0;
        rq[2]    = 3'bxz1;
        bv[2]    = 1'b1;
        watch_from_next_edge(2);
        release_and_watch(2, 0.1 * T);
    end

    // 3: a run, a request, then the hold with the requests X
    initial begin
        #1 rst_n[3] = 1'b0;
        rq[3] = 3'b000;
        bv[3] = 1'b0;
        watch_from_next_edge(3);
        repeat (3) @(posedge clk);
        #(0.3 * T) rst_n[3] = 1'b1;
        repeat (2 * (P + H) + 8) @(posedge clk);
        #(0.5 * T) rq[3] = 3'b010;
        repeat (4 + P / 2) @(posedge clk);
        #(0.2 * T) rst_n[3] = 1'b0;
        rq[3] = 3'bxxx;
        release_and_watch(3, 0.8 * T);
    end

    // 4: the bias hold alone at power-up, rst_n high from time 0
    initial begin
        rst_n[4] = 1'b1;
        #1 bv[4] = 1'b1;
        watch_from_next_edge(4);
        release_and_watch(4, 0.55 * T);
    end

    // 5: a run, a request, then the bias hold with the requests and rst_n X
    initial begin
        #1 rst_n[5] = 1'b0;
        bv[5] = 1'b0;
        rq[5] = 3'b000;
        watch_from_next_edge(5);
        repeat (3) @(posedge clk);
        #(0.3 * T) rst_n[5] = 1'b1;
        repeat (2 * (P + H) + 8) @(posedge clk);
        #(0.5 * T) rq[5] = 3'b001;
        repeat (4 + P / 2) @(posedge clk);
        #(0.2 * T) bv[5] = 1'b1;
        rq[5] = 3'bxxx;
        rst_n[5] = 1'bx;
        release_and_watch(5, 0.35 * T);
    end

    initial begin
        wait (&fin);
        done = 1;
    end

endmodule
