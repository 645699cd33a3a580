// reset_ctrl_check -- one parameter set of the logic bench: rtl/reset_ctrl.sv
// and the cycle-level model (reset_ctrl_model.sv) side by side on the same
// inputs, the directed cases of design review DR7 and of the bias hold (R9),
// then seeded random sequences with asynchronous edges at random sub-clock
// times on every input, both hold sources included.
//
// Three kinds of check, each miss counted in `failures` and described on a
// line of its own that starts with MISS:
//   - agreement: rst_pulse and inhibit of the RTL and the model at a quarter
//     and three quarters of every clock period (a run of disagreeing samples
//     is one miss);
//   - absolute properties, from the controller's description alone:
//       while a hold input is low, rst_pulse and inhibit are high (also 1 ps
//       after its falling edge: the assertion is asynchronous);
//       a pulse starts only on a clock edge at which inhibit was low;
//       from a start (or from the internal release of a hold), rst_pulse is
//       high for exactly P clocks and inhibit for exactly P+H;
//       outputs do not move between clock edges unless a hold input falls;
//       a request level high at consecutive edges is served: no more than
//       max(P+H+1, 3) such edges pass without a pulse starting (2
//       synchroniser flops, then at most the pulse and hold-off under way;
//       after a release, the release flops and the first pulse);
//   - directed expectations: the count of pulses in each case, the edge at
//     which a level high across a pulse or hold-off fires again, and the edge
//     at which the switch opens after a hold's release (the (P+2)th).
//
// Inputs are vectors: hold_n (active low, asserted asynchronously: rst_n and
// the inverse of bias_invalid) and reqs (request levels: above, below, req).

`timescale 1ns/1ps

module reset_ctrl_check #(
    parameter int PULSE_CYCLES   = 10,
    parameter int HOLDOFF_CYCLES = 20,
    parameter int RANDOM_SEEDS   = 3,     // fixed seeds, SEED_BASE + k
    parameter int SEED_BASE      = 1,
    parameter int RANDOM_CYCLES  = 4000   // clocks for each seed
) (
    output int failures,
    output bit done
);

    localparam int  P     = PULSE_CYCLES;
    localparam int  H     = HOLDOFF_CYCLES;
    localparam int  NHOLD = 2;              // {~bias_invalid, rst_n}
    localparam int  NREQ  = 3;              // {req, below, above}
    localparam real T     = 50.0;           // ns: 20 MHz
    localparam int  TPS   = 50000;          // the period in ps
    // a request high at this many edges in a row, with no start, at most
    localparam int  BOUND = (P + H + 1 > 3) ? P + H + 1 : 3;
    // the longest random hold: 2(P+H)+4 clocks, at least 24 (so that the two
    // holds overlap at the short parameter sets too)
    localparam int  HOLD_MAX = (2 * (P + H) + 4 > 24) ? 2 * (P + H) + 4 : 24;
    localparam int  I_ABOVE = 0, I_BELOW = 1, I_REQ = 2;
    localparam int  I_RSTN = 0, I_BIAS = 1;  // hold_n[I_BIAS] = ~bias_invalid

    // ---------------------------------------------------------------- DUT
    logic             clk;
    logic [NHOLD-1:0] hold_n;
    logic [NREQ-1:0]  reqs;
    wire              rtl_pulse, rtl_inh, mdl_pulse, mdl_inh;

    reset_ctrl #(.PULSE_CYCLES(P), .HOLDOFF_CYCLES(H)) dut (
        .clk         (clk),
        .rst_n       (hold_n[I_RSTN]),
        .bias_invalid(~hold_n[I_BIAS]),
        .above       (reqs[I_ABOVE]),
        .below       (reqs[I_BELOW]),
        .req         (reqs[I_REQ]),
        .rst_pulse   (rtl_pulse),
        .inhibit     (rtl_inh)
    );

    reset_ctrl_model #(.PULSE_CYCLES(P), .HOLDOFF_CYCLES(H),
                       .NHOLD(NHOLD), .NREQ(NREQ)) model (
        .clk      (clk),
        .hold_n   (hold_n),
        .reqs     (reqs),
        .rst_pulse(mdl_pulse),
        .inhibit  (mdl_inh)
    );

    // Rising edges at T/2 + k T.
    initial clk = 1'b0;
    always #(T / 2) clk = ~clk;

    wire hold_any_n = &hold_n;

    // ---------------------------------------------------------------- misses
    string case_name = "start";

    task automatic miss(input string what);
        failures++;
        $display("MISS P%0d/H%0d at %0.3f ns, %s: %s", P, H, $realtime, case_name, what);
    endtask

    // ------------------------------------------------- agreement with model
    bit  compare_on = 0;
    bit  disagree   = 0;
    real disagree_t;
    int  disagree_n;

    task automatic compare(input string where);
        bit same;
        same = (rtl_pulse === mdl_pulse) && (rtl_inh === mdl_inh);
        if (!same && !disagree) begin
            disagree   = 1;
            disagree_t = $realtime;
            disagree_n = 0;
            miss($sformatf("RTL and model disagree from here (%s): RTL rst_pulse %b inhibit %b, model %b %b",
                           where, rtl_pulse, rtl_inh, mdl_pulse, mdl_inh));
        end
        if (!same) disagree_n++;
        if (same && disagree) begin
            disagree = 0;
            $display("  (the disagreement from %0.3f ns lasted %0d samples)", disagree_t, disagree_n);
        end
    endtask

    // ---------------------------------------------------- absolute checks
    int  edge_n      = 0;    // rising edges so far
    bit  hold_seen   = 0;    // a hold input was low since the last edge
    int  rel         = 0;    // edges since the last edge that saw a hold
    bit  seq_valid   = 0;    // start_edge holds a pulse start
    int  start_edge  = 0;
    int  n_starts    = 0;    // pulse starts on a clock edge (not the release)
    int  start_log[0:8191];
    int  wait_n      = 0;    // edges with a request high and no start
    bit  wait_missed = 0;
    bit  checks_on   = 0;
    // coverage of the random part (counted from its start)
    int  n_refire = 0, n_hold_in_pulse = 0, n_hold_in_holdoff = 0, n_at_bound = 0;
    // the bias hold in the random part: asserted inside a pulse, inside a
    // hold-off, and the two holds overlapping (either asserted first)
    int  n_bias_in_pulse = 0, n_bias_in_holdoff = 0, n_bias_over_rstn = 0;

    always @(negedge hold_any_n) begin
        hold_seen = 1;
        if (checks_on && rel > 0) begin
            if (rtl_pulse === 1'b1)      n_hold_in_pulse++;
            else if (rtl_inh === 1'b1)   n_hold_in_holdoff++;
        end
        #0.001;
        if (checks_on && !(rtl_pulse === 1'b1 && rtl_inh === 1'b1))
            miss($sformatf("1 ps after a hold input fell: rst_pulse %b inhibit %b, expected 1 1",
                           rtl_pulse, rtl_inh));
        if (compare_on) compare("1 ps after a hold fell");
    end

    always @(posedge clk) begin : edge_checks
        logic pre_p, pre_i, post_p, post_i, late_p, late_i;
        bit   held_iv, req_at_edge, started;
        int   d;
        pre_p       = rtl_pulse;
        pre_i       = rtl_inh;
        req_at_edge = |reqs;
        held_iv     = hold_seen || !hold_any_n;
        hold_seen   = !hold_any_n;     // still low: seen in the next interval too
        edge_n++;
        #(T / 4);
        post_p = rtl_pulse;
        post_i = rtl_inh;
        if (hold_seen) held_iv = 1;       // a hold fell since the edge
        if (compare_on) compare("a quarter period after the edge");
        started = 0;
        if (checks_on) begin
            if (held_iv) begin
                rel = 0;
                if (post_p !== 1'b1 || post_i !== 1'b1)
                    miss($sformatf("held: rst_pulse %b inhibit %b, expected 1 1", post_p, post_i));
                // the release restarts the sequence one edge after the
                // first edge that sees every hold high (2-flop release)
                seq_valid  = 1;
                start_edge = edge_n + 1;
                wait_n     = 0;
                wait_missed = 0;
            end else begin
                rel++;
                d = edge_n - start_edge;
                if (seq_valid && d >= 0 && d <= P + H) begin
                    if (post_p !== (d < P) || post_i !== (d < P + H))
                        miss($sformatf("%0d clocks into a pulse: rst_pulse %b inhibit %b, expected %b %b",
                                       d, post_p, post_i, d < P, d < P + H));
                end else if (post_p === 1'b1 && pre_p === 1'b0) begin
                    if (pre_i !== 1'b0)
                        miss("a pulse started on an edge at which inhibit was high");
                    if (post_i !== 1'b1)
                        miss("a pulse started without inhibit");
                    if (seq_valid && d == P + H + 1 && req_at_edge) n_refire++;
                    seq_valid  = 1;
                    start_edge = edge_n;
                    started    = 1;
                    start_log[n_starts % 8192] = edge_n;
                    n_starts++;
                end else if (post_p !== 1'b0 || post_i !== 1'b0) begin
                    miss($sformatf("outside a pulse and its hold-off: rst_pulse %b inhibit %b, expected 0 0",
                                   post_p, post_i));
                end
                // a request level is served within BOUND edges
                if (started) begin
                    if (wait_n == BOUND) n_at_bound++;
                    wait_n = 0;
                    wait_missed = 0;
                end else if (req_at_edge) begin
                    wait_n++;
                    if (wait_n > BOUND && !wait_missed) begin
                        wait_missed = 1;
                        miss($sformatf("a request high at %0d edges in a row is not served (bound %0d)",
                                       wait_n, BOUND));
                    end
                end else begin
                    wait_n = 0;
                    wait_missed = 0;
                end
            end
        end
        #(T / 2);
        late_p = rtl_pulse;
        late_i = rtl_inh;
        if (compare_on) compare("three quarters of a period after the edge");
        if (checks_on && !hold_seen && hold_any_n === 1'b1 && (late_p !== post_p || late_i !== post_i))
            miss($sformatf("outputs moved between clock edges: %b %b, then %b %b",
                           post_p, post_i, late_p, late_i));
    end

    // ---------------------------------------------------- stimulus helpers
    // Edge numbers: edge_n is read at least a quarter period after an edge.
    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #(T * 0.3);     // past the checker's samples of this edge
    endtask

    // A level change at `off` ns after the next edge (0 < off < T): returns the
    // number of the edge before the change.
    task automatic at_edge_plus(input real off, output int e);
        @(posedge clk);
        #(off);
        e = edge_n;
    endtask

    task automatic expect_starts(input int mark, input int n_exp);
        if (n_starts - mark != n_exp)
            miss($sformatf("%0d pulses, expected %0d", n_starts - mark, n_exp));
    endtask

    // The k-th start after `mark` must be at edge `e_exp`.
    task automatic expect_start_at(input int mark, input int k, input int e_exp);
        if (n_starts - mark <= k)
            miss($sformatf("pulse %0d never started (expected at edge %0d)", k + 1, e_exp));
        else if (start_log[(mark + k) % 8192] != e_exp)
            miss($sformatf("pulse %0d started at edge %0d, expected %0d",
                           k + 1, start_log[(mark + k) % 8192], e_exp));
    endtask

    // Wait until the controller is idle: past the synchronisers of the last
    // request, then inhibit low.
    task automatic idle(input int extra);
        int guard;
        edges(3);
        guard = 0;
        while ((rtl_inh !== 1'b0 || mdl_inh !== 1'b0) && guard < 4 * (P + H + 4)) begin
            edges(1);
            guard++;
        end
        if (guard >= 4 * (P + H + 4)) miss("inhibit never fell");
        edges(extra);
    endtask

    // Earliest start for a level that rises between edge e and e+1 from a
    // pulse that started at edge s (2 synchroniser flops, then inhibit low).
    function automatic int serve_edge(input int e, input int s);
        int a, b;
        a = e + 3;
        b = s + P + H + 1;
        return (a > b) ? a : b;
    endfunction

    // After the last hold is released between edges e and e+1: the switch
    // stays closed through edge e+P+1 and opens at edge e+P+2 (2 release
    // flops, then one full pulse); inhibit stays high where H > 0.
    task automatic expect_release_pulse(input int e);
        if (edge_n != e) miss("expect_release_pulse: called after the next edge");
        edges(P + 1);
        if (rtl_pulse !== 1'b1 || rtl_inh !== 1'b1)
            miss($sformatf("%0d edges after the release: rst_pulse %b inhibit %b, expected 1 1",
                           P + 1, rtl_pulse, rtl_inh));
        edges(1);
        if (rtl_pulse !== 1'b0 || rtl_inh !== (H > 0))
            miss($sformatf("%0d edges after the release: rst_pulse %b inhibit %b, expected 0 %b",
                           P + 2, rtl_pulse, rtl_inh, H > 0));
    endtask

    task automatic expect_held(input string what);
        if (rtl_pulse !== 1'b1 || rtl_inh !== 1'b1)
            miss($sformatf("%s: rst_pulse %b inhibit %b, expected 1 1", what, rtl_pulse, rtl_inh));
    endtask

    // Wait for the edge at which a pulse starts, at most n edges.
    task automatic until_start(input int n);
        int m;
        m = n_starts;
        repeat (n) begin
            if (n_starts != m) break;
            edges(1);
        end
    endtask

    // ---------------------------------------------------- random stimulus
    // One driver for each input, each with its own xorshift stream; every
    // edge lands at least 100 ps away from a clock edge.
    bit          random_on = 0;
    int unsigned rs [NREQ + NHOLD];

    task automatic next_rand(inout int unsigned st, input int unsigned n, output int r);
        st ^= st << 13;
        st ^= st >> 17;
        st ^= st << 5;
        r = st % n;
    endtask

    // a length in ps from a time `at` after an edge that ends clear of edges
    function automatic int clear_of_edges(input int at, input int len);
        int e;
        e = (at + len) % TPS;
        if (e < 100 || e > TPS - 100) len += 200;
        return len;
    endfunction

    for (genvar g = 0; g < NREQ; g++) begin : req_driver
        always @(posedge clk) if (random_on) begin : step
            int r, at, w;
            next_rand(rs[g], 1000, r);
            next_rand(rs[g], TPS - 200, at);
            at += 100;
            if (r < 25) begin                       // a level change
                #(at / 1000.0) reqs[g] = ~reqs[g];
            end else if (r < 35) begin              // a glitch shorter than a clock
                next_rand(rs[g], TPS - 300, w);
                w = clear_of_edges(at, w + 10);
                #(at / 1000.0) reqs[g] = ~reqs[g];
                #(w / 1000.0)  reqs[g] = ~reqs[g];
            end
        end
    end

    for (genvar g = 0; g < NHOLD; g++) begin : hold_driver
        always @(posedge clk) if (random_on) begin : step
            int r, at, len;
            next_rand(rs[NREQ + g], 10000, r);
            next_rand(rs[NREQ + g], TPS - 200, at);
            at += 100;
            if (r < 40) begin
                if (r < 10) begin                   // shorter than a clock
                    next_rand(rs[NREQ + g], TPS - 300, len);
                    len += 10;
                end else begin                      // 1 to HOLD_MAX clocks
                    next_rand(rs[NREQ + g], HOLD_MAX, len);
                    len = (len + 1) * TPS;
                end
                len = clear_of_edges(at, len);
                #(at / 1000.0)  hold_n[g] = 1'b0;
                #(len / 1000.0) hold_n[g] = 1'b1;
            end
        end
    end

    // coverage of the bias hold in the random part
    always @(negedge hold_n[I_BIAS]) begin
        if (checks_on && random_on) begin
            if (hold_n[I_RSTN] === 1'b0)              n_bias_over_rstn++;
            else if (rel > 0 && rtl_pulse === 1'b1)   n_bias_in_pulse++;
            else if (rel > 0 && rtl_inh === 1'b1)     n_bias_in_holdoff++;
        end
    end
    always @(negedge hold_n[I_RSTN]) begin
        if (checks_on && random_on && hold_n[I_BIAS] === 1'b0) n_bias_over_rstn++;
    end

    task automatic random_run(input int unsigned seed, input int cycles);
        for (int i = 0; i < NREQ + NHOLD; i++) begin
            rs[i] = (seed * 32'h9E3779B9) ^ ((i + 1) * 32'h85EBCA6B);
            if (rs[i] == 0) rs[i] = 1;
        end
        random_on = 1;
        repeat (cycles) @(posedge clk);
        random_on = 0;
    endtask

    // ---------------------------------------------------- the cases
    initial begin : cases
        int e, m, s, e2;
        failures = 0;
        done     = 0;
        hold_n   = 'x;
        reqs     = '0;

        // C1 power-up held: both holds from the first nanosecond (rst_n low,
        // the bias not valid), the switch closed; the host releases rst_n
        // first, and the switch stays closed until bias_invalid falls; one
        // full pulse after that, then nothing.
        case_name = "power-up held, bias invalid after rst_n";
        #1 hold_n = '0;
        @(posedge clk);
        #(T / 8) compare_on = 1;
        checks_on = 1;
        edges(6);
        at_edge_plus(0.55 * T, e);
        hold_n[I_RSTN] = 1'b1;
        m = n_starts;
        edges(P + 4);
        expect_held("rst_n released, bias_invalid still high");
        at_edge_plus(0.35 * T, e);
        hold_n[I_BIAS] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 12);
        expect_starts(m, 0);

        // C2 power-up with `above` already high at the release: the power-up
        // pulse, then the level fires again after its hold-off
        case_name = "power-up, above high";
        at_edge_plus(0.3 * T, e);
        hold_n = '0;
        edges(2);
        reqs[I_ABOVE] = 1'b1;
        edges(3);
        at_edge_plus(0.7 * T, e);
        hold_n = '1;
        m = n_starts;
        // released at the edge e+2 (start of the sequence); the request
        // flops sample from edge e+3
        s = e + 2;
        edges(P + H + 8);
        expect_start_at(m, 0, serve_edge(e + 2, s));
        at_edge_plus(0.4 * T, e);
        reqs[I_ABOVE] = 1'b0;
        idle(4);

        // C3 a level still high after a hold-off fires again, period P+H+1
        case_name = "level held over hold-offs";
        m = n_starts;
        at_edge_plus(0.2 * T, e);
        reqs[I_ABOVE] = 1'b1;
        edges(3 * (P + H + 1) + 3);
        expect_start_at(m, 0, e + 3);
        expect_start_at(m, 1, e + 3 + (P + H + 1));
        expect_start_at(m, 2, e + 3 + 2 * (P + H + 1));
        @(posedge clk);
        #(0.5 * T) reqs[I_ABOVE] = 1'b0;
        idle(4);

        // C4 an event (below) during a pulse, kept high: fires again at the
        // end of the hold-off; and one that goes away inside the pulse
        case_name = "event during a pulse";
        m = n_starts;
        at_edge_plus(0.6 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        until_start(4);
        s = start_log[m % 8192];
        #(0.15 * T);                         // inside the pulse's first clock
        e2 = edge_n;
        if (rtl_pulse !== 1'b1) miss("the level was not raised inside the pulse");
        reqs[I_BELOW] = 1'b1;
        edges(P + H + 6);
        expect_start_at(m, 0, e + 3);
        expect_start_at(m, 1, serve_edge(e2, s));
        @(posedge clk);
        #(0.3 * T) reqs[I_BELOW] = 1'b0;
        idle(4);
        if (P >= 3) begin
            // gone before the pulse ends: absorbed by that pulse
            case_name = "event during a pulse, gone before its end";
            m = n_starts;
            at_edge_plus(0.5 * T, e);
            reqs[I_REQ] = 1'b1;
            until_start(5);
            #(0.2 * T) reqs[I_REQ] = 1'b0;
            reqs[I_ABOVE] = 1'b1;
            edges(1);
            #(0.2 * T) reqs[I_ABOVE] = 1'b0;
            idle(4);
            expect_starts(m, 1);
        end

        // C5 an event (above) during a hold-off, kept high: fires again one
        // edge after inhibit falls
        case_name = "event during a hold-off";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        until_start(4);
        s = start_log[m % 8192];
        edges(P + H / 2 - 1);                 // past the pulse, inside the hold-off
        at_edge_plus(0.65 * T, e2);
        reqs[I_ABOVE] = 1'b1;
        if (H > 0 && !(rtl_pulse === 1'b0 && rtl_inh === 1'b1))
            miss("the level was not raised inside the hold-off");
        edges(P + H + 6);
        expect_start_at(m, 1, serve_edge(e2, s));
        @(posedge clk);
        #(0.8 * T) reqs[I_ABOVE] = 1'b0;
        idle(4);
        if (H >= 4) begin
            // a short event inside the hold-off, gone before it ends
            case_name = "event during a hold-off, gone before its end";
            m = n_starts;
            at_edge_plus(0.5 * T, e);
            reqs[I_BELOW] = 1'b1;
            until_start(5);
            #(0.1 * T) reqs[I_BELOW] = 1'b0;
            edges(P + 1);
            #(0.1 * T) reqs[I_ABOVE] = 1'b1;
            edges(1);
            reqs[I_ABOVE] = 1'b0;
            idle(4);
            expect_starts(m, 1);
        end

        // C6 an external request, sampled at two edges: one pulse, 3 edges
        // after the rise (longer, it would fire again where P+H is 1)
        case_name = "external request";
        m = n_starts;
        at_edge_plus(0.35 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(2);                             // sampled at two edges
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        idle(4);
        expect_starts(m, 1);
        expect_start_at(m, 0, e + 3);

        // C7 the comparators apart, together, and overlapping
        case_name = "above alone";
        m = n_starts;
        at_edge_plus(0.25 * T, e);
        reqs[I_ABOVE] = 1'b1;
        edges(2);
        #(0.2 * T) reqs[I_ABOVE] = 1'b0;
        idle(4);
        expect_starts(m, 1);
        expect_start_at(m, 0, e + 3);

        case_name = "below alone";
        m = n_starts;
        at_edge_plus(0.75 * T, e);
        reqs[I_BELOW] = 1'b1;
        edges(2);
        #(0.2 * T) reqs[I_BELOW] = 1'b0;
        idle(4);
        expect_starts(m, 1);
        expect_start_at(m, 0, e + 3);

        case_name = "above and below together";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_ABOVE] = 1'b1;
        reqs[I_BELOW] = 1'b1;
        edges(2);
        #(0.1 * T);
        reqs[I_ABOVE] = 1'b0;
        reqs[I_BELOW] = 1'b0;
        idle(4);
        expect_starts(m, 1);
        expect_start_at(m, 0, e + 3);

        case_name = "above then below, overlapping";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_ABOVE] = 1'b1;
        edges(1);
        #(0.2 * T) reqs[I_BELOW] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_ABOVE] = 1'b0;
        edges(1);
        #(0.1 * T) reqs[I_BELOW] = 1'b0;
        idle(4);
        expect_starts(m, (P + H + 1 <= 2) ? 2 : 1);
        expect_start_at(m, 0, e + 3);

        case_name = "above and below held together";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_ABOVE] = 1'b1;
        reqs[I_BELOW] = 1'b1;
        edges(2 * (P + H + 1) + 3);
        expect_start_at(m, 0, e + 3);
        expect_start_at(m, 1, e + 3 + (P + H + 1));
        @(posedge clk);
        #(0.4 * T) reqs[I_ABOVE] = 1'b0;
        edges(P + H + 2);
        #(0.1 * T) reqs[I_BELOW] = 1'b0;      // below alone keeps it firing
        idle(4);
        if (n_starts - m < 3) miss("below alone did not keep the controller firing");

        // C8 glitches shorter than a clock on each request input: between
        // two edges (not sampled, no pulse), across one edge (sampled once,
        // one pulse), 10 ps across one edge, and across an edge inside a
        // pulse (absorbed)
        for (int i = 0; i < NREQ; i++) begin
            case_name = $sformatf("glitch between edges, input %0d", i);
            m = n_starts;
            at_edge_plus(0.2 * T, e);
            reqs[i] = 1'b1;
            #(0.6 * T) reqs[i] = 1'b0;
            edges(P + H + 6);
            expect_starts(m, 0);

            case_name = $sformatf("glitch across an edge, input %0d", i);
            m = n_starts;
            at_edge_plus(0.7 * T, e);
            reqs[i] = 1'b1;
            #(0.6 * T) reqs[i] = 1'b0;
            idle(4);
            expect_starts(m, 1);
            expect_start_at(m, 0, e + 3);

            case_name = $sformatf("10 ps glitch across an edge, input %0d", i);
            m = n_starts;
            at_edge_plus(T - 0.005, e);
            reqs[i] = 1'b1;
            #0.01 reqs[i] = 1'b0;
            idle(4);
            expect_starts(m, 1);
            expect_start_at(m, 0, e + 3);

            if (P + H >= 4) begin
                case_name = $sformatf("glitch across an edge inside a pulse, input %0d", i);
                m = n_starts;
                at_edge_plus(0.5 * T, e);
                reqs[(i + 1) % NREQ] = 1'b1;
                edges(1);
                #(0.1 * T) reqs[(i + 1) % NREQ] = 1'b0;
                until_start(4);
                at_edge_plus(0.8 * T, e);
                reqs[i] = 1'b1;
                #(0.4 * T) reqs[i] = 1'b0;
                idle(4);
                expect_starts(m, 1);
            end
        end

        // C9 rst_n asserted in the middle of a pulse: held at once, then one
        // full pulse from the release (checked by the absolute checks)
        case_name = "rst_n in the middle of a pulse";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        until_start(4);
        edges(P / 2);
        #(0.15 * T);
        if (rtl_pulse !== 1'b1) miss("rst_n was not asserted inside the pulse");
        hold_n[I_RSTN] = 1'b0;
        edges(3);
        #(0.3 * T) hold_n[I_RSTN] = 1'b1;
        edges(P + H + 8);
        expect_starts(m, 1);

        // the same with a level still high through the hold and after it
        case_name = "rst_n in the middle of a pulse, above held";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_ABOVE] = 1'b1;
        until_start(5);
        edges(P / 2);
        #(0.15 * T) hold_n[I_RSTN] = 1'b0;
        edges(2);
        at_edge_plus(0.6 * T, e);
        hold_n[I_RSTN] = 1'b1;
        edges(P + H + 8);
        expect_start_at(m, 1, serve_edge(e + 2, e + 2));
        @(posedge clk);
        #(0.2 * T) reqs[I_ABOVE] = 1'b0;
        idle(4);

        // C10 rst_n asserted in the middle of a hold-off
        case_name = "rst_n in the middle of a hold-off";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_BELOW] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_BELOW] = 1'b0;
        until_start(4);
        edges(P + H / 2);
        #(0.4 * T);
        if (H > 0 && !(rtl_pulse === 1'b0 && rtl_inh === 1'b1))
            miss("rst_n was not asserted inside the hold-off");
        hold_n[I_RSTN] = 1'b0;
        edges(2);
        #(0.3 * T) hold_n[I_RSTN] = 1'b1;
        edges(P + H + 8);
        expect_starts(m, 1);

        // C11 an rst_n glitch shorter than a clock, between two edges, in a
        // hold-off: asserted at once, one full pulse from its release
        case_name = "rst_n glitch between edges";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        until_start(4);
        edges(P);
        #(0.2 * T) hold_n[I_RSTN] = 1'b0;
        #(0.3 * T) hold_n[I_RSTN] = 1'b1;
        edges(P + H + 8);
        expect_starts(m, 1);

        // C12 both holds again, in the other order: bias_invalid falls first,
        // the host releases rst_n later; the release is rst_n's
        case_name = "bias valid before the release of rst_n";
        m = n_starts;
        at_edge_plus(0.3 * T, e);
        hold_n = '0;
        edges(3);
        at_edge_plus(0.6 * T, e);
        hold_n[I_BIAS] = 1'b1;
        edges(P + 4);
        expect_held("bias_invalid fell, rst_n still low");
        at_edge_plus(0.2 * T, e);
        hold_n[I_RSTN] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 8);
        expect_starts(m, 0);

        // bias_invalid alone (rst_n high throughout), from idle: closed at
        // once, one full pulse after its fall
        case_name = "bias invalid alone, from idle";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        hold_n[I_BIAS] = 1'b0;
        edges(5);
        at_edge_plus(0.7 * T, e);
        hold_n[I_BIAS] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 8);
        expect_starts(m, 0);

        // C13 bias_invalid rises in the middle of a pulse (a trim write or a
        // supply drop while the switch is closed): held at once, one full pulse
        // from its fall
        case_name = "bias invalid during a pulse";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        until_start(4);
        edges(P / 2);
        #(0.15 * T);
        if (rtl_pulse !== 1'b1) miss("bias_invalid was not raised inside the pulse");
        hold_n[I_BIAS] = 1'b0;
        edges(P + 2);                          // longer than the pulse it cut
        expect_held("bias_invalid high past the end of the cut pulse");
        at_edge_plus(0.4 * T, e);
        hold_n[I_BIAS] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 8);
        expect_starts(m, 1);

        // the same with a level (above) high through the hold and after it:
        // served after the hold's pulse and hold-off
        case_name = "bias invalid during a pulse, above held";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_ABOVE] = 1'b1;
        until_start(5);
        edges(P / 2);
        #(0.15 * T) hold_n[I_BIAS] = 1'b0;
        edges(2);
        at_edge_plus(0.6 * T, e);
        hold_n[I_BIAS] = 1'b1;
        edges(P + H + 8);
        expect_start_at(m, 1, serve_edge(e + 2, e + 2));
        @(posedge clk);
        #(0.2 * T) reqs[I_ABOVE] = 1'b0;
        idle(4);

        // C14 bias_invalid rises in the middle of a hold-off: the switch
        // closes again at once, one full pulse from its fall
        case_name = "bias invalid in the middle of a hold-off";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_BELOW] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_BELOW] = 1'b0;
        until_start(4);
        edges(P + H / 2);
        #(0.4 * T);
        if (H > 0 && !(rtl_pulse === 1'b0 && rtl_inh === 1'b1))
            miss("bias_invalid was not raised inside the hold-off");
        hold_n[I_BIAS] = 1'b0;
        #(0.001);
        expect_held("1 ps after bias_invalid rose in a hold-off");
        edges(4);
        at_edge_plus(0.25 * T, e);
        hold_n[I_BIAS] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 8);
        expect_starts(m, 1);

        // C15 the holds overlapping: rst_n low, bias_invalid rises, rst_n
        // rises, bias_invalid falls; one pulse from the later release
        case_name = "rst_n and bias_invalid overlapping";
        m = n_starts;
        at_edge_plus(0.45 * T, e);
        hold_n[I_RSTN] = 1'b0;
        edges(2);
        #(0.3 * T) hold_n[I_BIAS] = 1'b0;
        edges(2);
        #(0.5 * T) hold_n[I_RSTN] = 1'b1;
        edges(3);
        expect_held("rst_n released inside the bias hold");
        at_edge_plus(0.65 * T, e);
        hold_n[I_BIAS] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 8);
        expect_starts(m, 0);

        // C16 a bias_invalid glitch shorter than a clock, between two edges,
        // in a hold-off: asserted at once, one full pulse from its fall
        case_name = "bias invalid glitch between edges";
        m = n_starts;
        at_edge_plus(0.5 * T, e);
        reqs[I_REQ] = 1'b1;
        edges(1);
        #(0.1 * T) reqs[I_REQ] = 1'b0;
        until_start(4);
        edges(P);
        at_edge_plus(0.2 * T, e);
        hold_n[I_BIAS] = 1'b0;
        #(0.3 * T) hold_n[I_BIAS] = 1'b1;
        expect_release_pulse(e);
        edges(P + H + 8);
        expect_starts(m, 1);

        // Seeded random sequences: asynchronous edges at random sub-clock
        // times, glitches, holds short and long
        n_refire = 0;
        n_hold_in_pulse = 0;
        n_hold_in_holdoff = 0;
        n_at_bound = 0;
        n_bias_in_pulse = 0;
        n_bias_in_holdoff = 0;
        n_bias_over_rstn = 0;
        s = n_starts;
        for (int k = 0; k < RANDOM_SEEDS; k++) begin
            case_name = $sformatf("random, seed %0d", SEED_BASE + k);
            m = n_starts;
            random_run(SEED_BASE + k, RANDOM_CYCLES);
            edges(2 * (P + H) + 8);          // the last holds and glitches end
            $display("  P%0d/H%0d %s: %0d pulses", P, H, case_name, n_starts - m);
        end
        case_name = "random coverage";
        if (n_refire == 0)           miss("no pulse started one clock after a hold-off ended with a request high");
        if (n_hold_in_pulse == 0)    miss("no hold asserted inside a pulse");
        if (H > 0 && n_hold_in_holdoff == 0) miss("no hold asserted inside a hold-off");
        if (n_at_bound == 0)         miss("no request waited the whole bound");
        if (n_bias_in_pulse == 0)    miss("no bias hold asserted inside a pulse");
        if (H > 0 && n_bias_in_holdoff == 0) miss("no bias hold asserted inside a hold-off");
        if (n_bias_over_rstn == 0)   miss("the two holds never overlapped");
        $display("  P%0d/H%0d random: %0d pulses in all, %0d of them one clock after a hold-off ended with a request high, holds inside %0d pulses and %0d hold-offs, %0d requests served at the bound",
                 P, H, n_starts - s, n_refire, n_hold_in_pulse, n_hold_in_holdoff, n_at_bound);
        $display("  P%0d/H%0d random: bias holds inside %0d pulses and %0d hold-offs, %0d overlaps of the two holds",
                 P, H, n_bias_in_pulse, n_bias_in_holdoff, n_bias_over_rstn);

        if (disagree) begin
            $display("  (the disagreement from %0.3f ns lasted %0d samples, to the end)",
                     disagree_t, disagree_n);
        end
        done = 1;
    end

endmodule
