// Reset test of the offset search: no output may be unknown once RST_N has been asserted.
`timescale 1ns / 1ps

module sar_trim_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;                 // unknown until asserted, as at power-up
    logic       cmp;                   // unknown until the first strobe, as on silicon
    logic       ovr = 1'b0;
    logic [5:0] code_in = 6'b010101;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    sar_trim dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .ovr    (ovr),
        .code_in(code_in),
        .code   (code),
        .cmp_clk(strobe),
        .done   (done)
    );

    always #50 clk = ~clk;

    // COMPARATOR
    // Decisions alternate, 20 ns after each strobe.
    logic next_decision = 1'b1;

    always @(posedge strobe) begin
        cmp <= #20 next_decision;
        next_decision = ~next_decision;
    end

    // OUTPUT WATCH
    logic [7:0] unknown_bits = '0;     // output bits seen X or Z
    int         points = 0;

    task automatic look(input string when);
        logic [7:0] outputs;

        outputs = {code, strobe, done};
        points++;
        for (int i = 0; i < 8; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;
        if ($isunknown(outputs)) $display("FAIL unknown output at %s: code %b, cmp_clk %b, done %b", when, code,
                                         strobe, done);
    endtask

    // SEQUENCE
    initial begin
        int count;

        #5 rst_n = 1'b0;
        #1 look("reset asserted, before any clock edge");
        repeat (3) begin
            @(negedge clk);
            look("reset held over clock edges");
        end

        rst_n = 1'b1;
        #0.1 look("reset released, before the first clock edge");

        // Search with cmp unknown until its first strobe
        count = 0;
        while (done !== 1'b1 && count < 200) begin
            @(negedge clk);
            look($sformatf("cycle %0d of the search", count));
            count++;
        end

        // Reset in the middle of a second search, with the comparator's state lost again
        @(negedge clk) rst_n = 1'b0;
        #0.1 look("reset asserted after CAL_DONE");
        @(negedge clk) rst_n = 1'b1;
        repeat (50) @(negedge clk);
        cmp = 1'bx;
        rst_n = 1'b0;
        #0.1 look("reset asserted in the search, cmp unknown");
        repeat (2) @(negedge clk);
        look("reset held in the search, cmp unknown");
        rst_n = 1'b1;
        #0.1 look("reset released again, before the first clock edge");

        $display("%0d points checked", points);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish(0);
    end

endmodule
