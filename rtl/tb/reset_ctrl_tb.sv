// reset_ctrl_tb -- the logic bench of the reset controller (Icarus, -g2012).
//
// The self-checking bench (reset_ctrl_check: RTL against the cycle-level
// model, directed DR7 cases, seeded random sequences, absolute properties)
// and the reset test (reset_ctrl_xcheck: no X or Z on the outputs from the
// all-X state through a reset and its release) at three parameter pairs:
// the product's (PULSE_CYCLES 10, HOLDOFF_CYCLES 20), the shortest (1, 0) and
// (3, 5), so that an off-by-one in the counter shows at one of them. All run
// side by side from time 0.
//
// Prints every miss on a line of its own, then the two figures:
//   failures         misses of the self-checking bench, all pairs
//   unknown_outputs  unknown output samples of the reset test, all pairs
// A run that does not finish within LIMIT_CYCLES clocks, or whose reset test
// took no sample, stops with $fatal and prints no figure.

`timescale 1ns/1ps

module reset_ctrl_tb;

    localparam int LIMIT_CYCLES = 200000;   // the whole run is some 45 000

    int fail_a, fail_b, fail_c;
    bit done_a, done_b, done_c;
    int unk_a, unk_b, unk_c;
    int smp_a, smp_b, smp_c;
    bit xdone_a, xdone_b, xdone_c;

    // fixed seeds: 1-3, 11-13, 21-23
    reset_ctrl_check #(.PULSE_CYCLES(10), .HOLDOFF_CYCLES(20), .SEED_BASE(1))
        check_10_20 (.failures(fail_a), .done(done_a));
    reset_ctrl_check #(.PULSE_CYCLES(1), .HOLDOFF_CYCLES(0), .SEED_BASE(11))
        check_1_0 (.failures(fail_b), .done(done_b));
    reset_ctrl_check #(.PULSE_CYCLES(3), .HOLDOFF_CYCLES(5), .SEED_BASE(21))
        check_3_5 (.failures(fail_c), .done(done_c));

    reset_ctrl_xcheck #(.PULSE_CYCLES(10), .HOLDOFF_CYCLES(20))
        xcheck_10_20 (.unknown(unk_a), .samples(smp_a), .done(xdone_a));
    reset_ctrl_xcheck #(.PULSE_CYCLES(1), .HOLDOFF_CYCLES(0))
        xcheck_1_0 (.unknown(unk_b), .samples(smp_b), .done(xdone_b));
    reset_ctrl_xcheck #(.PULSE_CYCLES(3), .HOLDOFF_CYCLES(5))
        xcheck_3_5 (.unknown(unk_c), .samples(smp_c), .done(xdone_c));

    initial begin
        #(LIMIT_CYCLES * 50.0);
        $fatal(1, "reset_ctrl_tb: not finished after %0d clocks", LIMIT_CYCLES);
    end

    initial begin
        wait (done_a && done_b && done_c && xdone_a && xdone_b && xdone_c);
        if (smp_a == 0 || smp_b == 0 || smp_c == 0)
            $fatal(1, "reset_ctrl_tb: the reset test took no sample");
        $display("reset test: %0d output samples", smp_a + smp_b + smp_c);
        $display("failures = %0d", fail_a + fail_b + fail_c);
        $display("unknown_outputs = %0d", unk_a + unk_b + unk_c);
        $finish;
    end

endmodule
