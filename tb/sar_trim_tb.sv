// Self-checking testbench of the offset search around the channel model.
`timescale 1ns / 1ps

module sar_trim_tb;

    localparam int BITS = 6;
    localparam int WAIT_CYCLES = 32;
    localparam int SETTLE_CYCLES = 8;
    localparam int FIRST_STROBE = WAIT_CYCLES + SETTLE_CYCLES;     // edges after reset release
    localparam int DONE_EDGE = FIRST_STROBE + (BITS - 1) * (SETTLE_CYCLES + 1) + 1;
    localparam int SEARCH_LIMIT = 200;                             // cycles from release to CAL_DONE
    localparam int HOLD_CYCLES = 30;                               // watched after CAL_DONE
    localparam int MAX_CYCLES = SEARCH_LIMIT + HOLD_CYCLES;
    localparam logic [5:0] RESET_CODE = 6'b100000;

    // TRANSISTOR FIGURES
    // From the signoff run of signoff/lundet.toml on a clean clone at commit 5172873: trim_step
    // (3.38 mV at fast, less elsewhere), offset_untrimmed over 40 seeds, and the comparator's
    // offset sigma (comparator_offset at tt, comparator_offset_corners at fast).
    localparam real STEP_LARGEST_MV = 3.38;
    localparam real UNTRIMMED_LOW_MV = 12.7;
    localparam real UNTRIMMED_HIGH_MV = 57.4;
    localparam real CMP_SIGMA_TT_MV = 0.542;
    localparam real CMP_SIGMA_WORST_MV = 0.749;

    // No transient run gives the decision noise, so a sigma above both offset sigmas is chosen.
    localparam real NOISE_MV = 1.0;
    localparam real NOISE_SIGMAS = 4.0;
    localparam real CMP_OFFSET_MV = 3.0 * CMP_SIGMA_WORST_MV;
    localparam real TOLERANCE_MV = 1.0e-6;

    real steps_mv [0:3] = '{2.4, 2.7, 3.0, STEP_LARGEST_MV};
    real cmp_offsets_mv [0:2] = '{0.0, CMP_OFFSET_MV, -CMP_OFFSET_MV};

    // DUT AND MODEL
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ovr = 1'b0;
    logic [5:0] code_in = '0;
    logic [5:0] code;
    logic       strobe;
    logic       done;
    logic       decision;

    sar_trim dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (decision),
        .ovr    (ovr),
        .code_in(code_in),
        .code   (code),
        .cmp_clk(strobe),
        .done   (done)
    );

    channel_model model (
        .code    (code),
        .cal_done(done),
        .strobe  (strobe),
        .decision(decision)
    );

    always #50 clk = ~clk;                                         // 10 MHz

    // CHECK COUNT
    int checks = 0;
    int failures = 0;

    function automatic void check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s", what);
        end
    endfunction

    // RECORD
    // Each entry is taken at the falling edge after rising edge n, counted from reset release.
    logic [5:0] code_seen [0:MAX_CYCLES];
    logic       strobe_seen [0:MAX_CYCLES];
    logic       done_seen [0:MAX_CYCLES];
    logic       decision_seen [0:MAX_CYCLES];
    logic       ovr_seen [0:MAX_CYCLES];
    int         last_seen;

    function automatic logic [5:0] pin_code_expected(input logic [5:0] search_code);
        return ovr ? code_in : search_code;
    endfunction

    // Called at a falling edge. Asserts RST_N, checks the outputs at once and after a few clock
    // edges, and releases it at a falling edge.
    task automatic restart(input string label, input int hold_cycles);
        rst_n = 1'b0;
        #0.1;
        check(code === pin_code_expected(RESET_CODE) && done === 1'b0 && strobe === 1'b0,
              {label, ": RST_N low sets code 100000, CAL_DONE and strobe low at once"});
        repeat (hold_cycles) @(negedge clk);
        check(code === pin_code_expected(RESET_CODE) && done === 1'b0 && strobe === 1'b0,
              {label, ": RST_N low holds code 100000 over clock edges"});
        rst_n = 1'b1;
    endtask

    // Records from release until CAL_DONE has been high for HOLD_CYCLES, or until stop_at. An
    // override window from ovr_from to ovr_to drives TRIM_IN between two falling edges and checks
    // that the code follows it at once and returns at once.
    task automatic record(input string label, input int stop_at, input int ovr_from, input int ovr_to,
                          input logic [5:0] ovr_code);
        int n;
        int held;
        logic [5:0] prior;

        n = 0;
        held = 0;
        prior = 'x;
        forever begin
            #0.1;
            code_seen[n] = code;
            strobe_seen[n] = strobe;
            done_seen[n] = done;
            decision_seen[n] = decision;
            ovr_seen[n] = ovr;
            last_seen = n;

            if (n == ovr_from) begin
                prior = code;
                ovr = 1'b1;
                code_in = ovr_code;
                #0.1;
                check(code === ovr_code, {label, ": TRIM_OVR high takes TRIM_IN at once"});
            end else if (n > ovr_from && n < ovr_to) begin
                code_in = ~code_in;
                #0.1;
                check(code === code_in, {label, ": the code follows a change of TRIM_IN at once"});
            end else if (n == ovr_to) begin
                ovr = 1'b0;
                #0.1;
                check(code === prior, {label, ": TRIM_OVR low returns the search's code at once"});
            end

            if (done === 1'b1) held++;
            if (n == stop_at || held > HOLD_CYCLES || n == MAX_CYCLES) break;
            @(negedge clk);
            n++;
        end
    endtask

    // JUDGE
    // Checks the recorded search. With code_visible low (override held throughout) only the
    // strobes and CAL_DONE are judged.
    task automatic judge(input string label, input bit code_visible, input bit exact,
                         input logic [5:0] expected, input bit nullable, input real bound_mv,
                         output logic [5:0] final_code);
        int rises [0:BITS+4];
        int strobes;
        int last_rise;
        bit narrow;
        int done_edge;
        bit low_before;
        bit held_after;
        bit timing;
        bit follows;
        logic [5:0] trial;
        logic [5:0] settled;
        int bit_index;
        int from;
        real residual;

        strobes = 0;
        narrow = 1;
        done_edge = -1;
        for (int n = 0; n <= last_seen; n++) begin
            if (strobe_seen[n] === 1'b1 && (n == 0 || strobe_seen[n-1] !== 1'b1)) begin
                if (strobes <= BITS + 4) rises[strobes] = n;
                last_rise = n;
                strobes++;
            end
            if (strobe_seen[n] === 1'b1 && n > 0 && strobe_seen[n-1] === 1'b1) narrow = 0;
            if (strobe_seen[n] !== 1'b1 && strobe_seen[n] !== 1'b0) narrow = 0;
            if (done_edge < 0 && done_seen[n] === 1'b1) done_edge = n;
        end
        final_code = code_seen[last_seen];

        check(done_edge >= 0 && done_edge <= SEARCH_LIMIT,
              {label, ": CAL_DONE rises within 200 cycles of reset release"});
        check(strobes == BITS && narrow, {label, ": six strobes, each one cycle wide"});
        check(strobes > 0 && rises[0] == FIRST_STROBE,
              {label, ": first strobe 40 cycles after release (32 wait, 8 settle)"});

        low_before = 1;
        for (int n = 0; n <= last_seen && n <= (strobes > 0 ? last_rise : DONE_EDGE - 1); n++)
            if (done_seen[n] !== 1'b0) low_before = 0;
        check(low_before, {label, ": CAL_DONE low from release until the last decision"});
        check(strobes == BITS && done_edge == rises[BITS-1] + 1,
              {label, ": CAL_DONE rises at the edge that takes the last decision"});

        held_after = done_edge >= 0 && last_seen - done_edge >= HOLD_CYCLES;
        for (int n = (done_edge < 0 ? 0 : done_edge); done_edge >= 0 && n <= last_seen; n++) begin
            if (done_seen[n] !== 1'b1 || strobe_seen[n] !== 1'b0) held_after = 0;
            if (code_seen[n] !== code_seen[done_edge] && !ovr_seen[n]) held_after = 0;
        end
        check(held_after, {label, ": after CAL_DONE, done stays high, no strobe, code held for 30 cycles"});

        if (!code_visible) return;

        // Each trial code must stand from the edge after the previous decision (from release for
        // the first) until its strobe, and be the kept bits with the bit under test set.
        timing = strobes == BITS;
        follows = strobes == BITS;
        trial = RESET_CODE;
        for (int i = 0; i < BITS && i < strobes; i++) begin
            bit_index = BITS - 1 - i;
            from = (i == 0) ? 0 : rises[i-1] + 1;
            if (i > 0 && rises[i] - from != SETTLE_CYCLES) timing = 0;
            if (i > 0 && code_seen[from - 1] === code_seen[from]) timing = 0;
            for (int n = from; n <= rises[i]; n++)
                if (!ovr_seen[n] && code_seen[n] !== trial) follows = 0;
            if (decision_seen[rises[i]] !== 1'b0 && decision_seen[rises[i]] !== 1'b1) follows = 0;
            settled = trial;
            if (decision_seen[rises[i]] === 1'b1) settled[bit_index] = 1'b0;
            if (bit_index > 0) settled[bit_index-1] = 1'b1;
            trial = settled;
        end
        check(timing, {label, ": each later strobe 8 cycles after its trial code"});
        check(follows && final_code === trial,
              {label, ": trial codes hold the kept bits, and each decision high clears its bit"});

        if (exact) begin
            if (nullable)
                check(final_code === expected,
                      $sformatf("%s: final code %b, expected %b", label, final_code, expected));
            else if (expected == 6'd0)
                check(final_code === expected,
                      $sformatf("%s: raw offset above the trim range ends at code 0, got %b", label, final_code));
            else
                check(final_code === expected,
                      $sformatf("%s: raw offset below the trim range ends at code 63, got %b", label, final_code));
        end

        if (nullable) begin
            residual = $isunknown(final_code) ? 1.0e9 : model.output_mv(final_code, 1'b1);
            check(residual <= bound_mv && residual >= -bound_mv,
                  $sformatf("%s: residual %.3f mV within %.3f mV", label, residual, bound_mv));
        end
    endtask

    // REFERENCE
    // The noiseless search keeps the largest code whose output is not above the threshold.
    function automatic logic [5:0] reference_code(input real offset_mv);
        logic [5:0] best;
        best = 6'd0;
        for (int c = 0; c < 64; c++)
            if (model.output_mv(c[5:0], 1'b0) <= offset_mv) best = c[5:0];
        return best;
    endfunction

    function automatic bit in_range(input real offset_mv);
        return model.output_mv(6'd0, 1'b0) <= offset_mv
            && model.output_mv(6'd63, 1'b0) > offset_mv - model.step_mv;
    endfunction

    function automatic string describe(input string name, input real raw, input real step,
                                       input real offset, input real noise);
        return $sformatf("%s, raw %+.2f mV, step %.2f mV, comparator offset %+.3f mV, noise %.2f mV",
                         name, raw, step, offset, noise);
    endfunction

    // CASES
    task automatic search_case(input string name, input real raw, input real step, input real offset,
                               input real noise, output logic [5:0] final_code);
        string label;
        real bound_mv;

        label = describe(name, raw, step, offset, noise);
        model.configure(raw, step, offset, noise);
        model.power_up();
        restart(label, 3);
        record(label, -1, -1, -1, '0);
        bound_mv = step / 2.0 + (offset < 0.0 ? -offset : offset) + NOISE_SIGMAS * noise + TOLERANCE_MV;
        judge(label, 1'b1, noise == 0.0, reference_code(offset), in_range(offset), bound_mv, final_code);
    endtask

    task automatic reset_case(input string name, input int reset_at, input real raw, input real step);
        string label;
        logic [5:0] final_code;

        label = describe(name, raw, step, 0.0, 0.0);
        model.configure(raw, step, 0.0, 0.0);
        model.power_up();
        restart(label, 3);
        record(label, reset_at, -1, -1, '0);
        check(last_seen == reset_at, {label, ": search still running at the reset"});
        restart({label, ", reset"}, 2);
        record(label, -1, -1, -1, '0);
        judge({label, ", restarted"}, 1'b1, 1'b1, reference_code(0.0), in_range(0.0),
              step / 2.0 + TOLERANCE_MV, final_code);
    endtask

    task automatic override_during_case(input string name, input int ovr_from, input int ovr_to,
                                        input real raw, input real step);
        string label;
        logic [5:0] final_code;

        label = describe(name, raw, step, 0.0, 0.0);
        model.configure(raw, step, 0.0, 0.0);
        model.power_up();
        restart(label, 3);
        record(label, -1, ovr_from, ovr_to, 6'b010101);
        judge(label, 1'b1, 1'b1, reference_code(0.0), in_range(0.0), step / 2.0 + TOLERANCE_MV,
              final_code);
    endtask

    task automatic override_after_case(input string name, input real raw, input real step);
        string label;
        logic [5:0] final_code;
        bit follows;

        search_case(name, raw, step, 0.0, 0.0, final_code);
        label = describe(name, raw, step, 0.0, 0.0);
        ovr = 1'b1;
        follows = 1;
        for (int value = 0; value < 64; value++) begin
            code_in = value[5:0];
            #0.1;
            if (code !== value[5:0]) follows = 0;
        end
        check(follows, {label, ": after the search the code follows all 64 TRIM_IN codes at once"});
        repeat (5) @(negedge clk);
        check(code === code_in && done === 1'b1 && strobe === 1'b0,
              {label, ": override held over clock edges, CAL_DONE stays high"});
        ovr = 1'b0;
        #0.1;
        check(code === final_code, {label, ": TRIM_OVR low returns the search's code at once"});
    endtask

    // Override high through a whole search: the DAC sits at 63, so VOUT is above VCM at every
    // strobe and the search's own code ends at 0.
    task automatic override_held_case(input real raw, input real step);
        string label;
        logic [5:0] final_code;
        bit follows;

        label = describe("override held through a search", raw, step, 0.0, 0.0);
        model.configure(raw, step, 0.0, 0.0);
        model.power_up();
        ovr = 1'b1;
        code_in = 6'd63;
        restart(label, 3);
        record(label, -1, -1, -1, '0);
        follows = 1;
        for (int n = 0; n <= last_seen; n++)
            if (code_seen[n] !== 6'd63) follows = 0;
        check(follows, {label, ": the code stays at TRIM_IN throughout"});
        judge(label, 1'b0, 1'b0, '0, 1'b0, 0.0, final_code);
        ovr = 1'b0;
        #0.1;
        check(code === 6'd0, {label, ": TRIM_OVR low returns the search's code 0 at once"});
    endtask

    // SEQUENCE
    initial begin
        logic [5:0] final_code;
        real step;
        real offset;
        real raw;
        real top;
        real bottom;

        @(negedge clk);

        // Raw offsets across the trim range and beyond both ends
        foreach (steps_mv[s]) begin
            foreach (cmp_offsets_mv[o]) begin
                step = steps_mv[s];
                offset = cmp_offsets_mv[o];
                for (raw = -130.0 + 0.37; raw < 130.0; raw = raw + 1.9)
                    search_case("range sweep", raw, step, offset, 0.0, final_code);

                top = offset + 32.0 * step;
                bottom = offset - 32.0 * step;
                search_case("top of the trim range", top - 0.2, step, offset, 0.0, final_code);
                search_case("just above the trim range", top + 0.2, step, offset, 0.0, final_code);
                search_case("far above the trim range", top + 100.0, step, offset, 0.0, final_code);
                search_case("bottom of the trim range", bottom + 0.2, step, offset, 0.0, final_code);
                search_case("just below the trim range", bottom - 0.2, step, offset, 0.0, final_code);
                search_case("far below the trim range", bottom - 100.0, step, offset, 0.0, final_code);
                search_case("least untrimmed offset", UNTRIMMED_LOW_MV, step, offset, 0.0, final_code);
                search_case("largest untrimmed offset", UNTRIMMED_HIGH_MV, step, offset, 0.0, final_code);
            end
        end

        // Noisy decisions near the threshold
        foreach (steps_mv[s]) begin
            step = steps_mv[s];
            for (raw = -20.0; raw < 62.0; raw = raw + 0.5) begin
                search_case("noisy comparator", raw, step, 0.0, NOISE_MV, final_code);
                search_case("noisy comparator", raw, step, -3.0 * CMP_SIGMA_TT_MV, NOISE_MV, final_code);
            end
        end
        check(model.noise_flips > 0, "noisy comparator: the noise turned over at least one decision");

        // Reset in the wait, in a settle, during a strobe, and after CAL_DONE
        reset_case("reset in the wait", 20, 30.0, 3.0);
        reset_case("reset in the settle of bit 4", 45, 30.0, 3.0);
        reset_case("reset with the strobe of bit 3 high", FIRST_STROBE + 2 * (SETTLE_CYCLES + 1), 30.0, 3.0);
        reset_case("reset in the settle of bit 0", DONE_EDGE - 3, -40.0, 2.4);
        reset_case("reset after CAL_DONE", DONE_EDGE + 10, 57.4, STEP_LARGEST_MV);

        // Override pins
        override_during_case("override in the wait", 5, 25, 30.0, 3.0);
        override_during_case("override in the settle of bit 4", 43, 47, 30.0, 3.0);
        override_during_case("override in the settle of bit 0", DONE_EDGE - 7, DONE_EDGE - 2, -40.0, 2.4);
        override_after_case("override after the search", 30.0, 3.0);
        override_after_case("override after the search", -75.0, 2.4);
        override_held_case(30.0, 3.0);

        $display("%0d checks run", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
