// ============================================================================
// seq_reset_tb.sv  Reset test of seq from power-up
// ============================================================================
`timescale 1ns/1ps

module seq_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_en = 1'bx;
    logic        start = 1'bx;
    logic [15:0] hold_cycles = 'x;

    logic stretch, tsel, tbuf_en, busy;

    seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start),
        .hold_cycles(hold_cycles),
        .stretch(stretch), .tsel(tsel), .tbuf_en(tbuf_en), .busy(busy)
    );

    always #2 clk = ~clk;

    int  checks = 0;
    int  unknown [4];
    int  k;

    task automatic check_one(input int i, input string port, input logic value, input string when);
        if (value !== 1'b0 && value !== 1'b1) begin
            if (unknown[i] == 0) $display("%s is %b %s, at %0.1f ns", port, value, when, $realtime);
            unknown[i]++;
        end
    endtask

    task automatic check(input string when);
        checks++;
        check_one(0, "stretch", stretch, when);
        check_one(1, "tsel",    tsel,    when);
        check_one(2, "tbuf_en", tbuf_en, when);
        check_one(3, "busy",    busy,    when);
    endtask

    // every clk edge from the end of the reset window on
    bit armed = 1'b0;
    always @(clk) begin
        #0.5;
        if (armed) check("after reset");
    end

    initial begin
        int count;

        // ---- reset window: one rising and one falling edge ---------------------
        // rst_n is low from power-up and the other inputs are unknown. From the end of
        // the window on, no output may be X or Z at any clk edge.
        @(posedge clk);
        @(negedge clk);
        #0.5;
        check("at the end of the reset window");
        armed = 1'b1;

        // ---- reset held, inputs still unknown --------------------------------------
        repeat (8) @(posedge clk);

        // ---- released: a whole test sequence with a 3-period stretch ---------------
        #1;
        test_en     = 1'b0;
        start       = 1'b0;
        hold_cycles = 16'd3;
        rst_n       = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        test_en = 1'b1;
        start   = 1'b1;
        repeat (100) @(posedge clk);
        #1;
        test_en = 1'b0;
        start   = 1'b0;
        repeat (40) @(posedge clk);

        // ---- reset again in mid-sequence, inputs unknown ---------------------------
        #1;
        test_en = 1'b1;
        start   = 1'b1;
        repeat (76) @(posedge clk);
        #1;
        rst_n       = 1'b0;
        test_en     = 1'bx;
        start       = 1'bx;
        hold_cycles = 'x;
        repeat (8) @(posedge clk);
        #1;

        armed = 1'b0;
        count = 0;
        for (k = 0; k < 4; k++) if (unknown[k] > 0) count++;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $display("seq_reset_tb: end of run");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "seq_reset_tb: watchdog at 1 ms");
    end

endmodule
