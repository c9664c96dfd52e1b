// ============================================================================
// seq_tb.sv  Self-checking bench of seq against its cycle model
// ============================================================================
`timescale 1ns/1ps

module seq_tb;

    localparam int    SEED          = 20261222;
    localparam int    RANDOM_CYCLES = 100000;
    localparam real   TSEL_LEAD_NS  = 200.0;

    // ---- stimulus and the two views ------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_en = 1'b0;
    logic        start = 1'b0;
    logic [15:0] hold_cycles = '0;

    logic dut_stretch, dut_tsel, dut_tbuf_en, dut_busy;
    logic ref_stretch, ref_tsel, ref_tbuf_en, ref_busy;

    seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start),
        .hold_cycles(hold_cycles),
        .stretch(dut_stretch), .tsel(dut_tsel), .tbuf_en(dut_tbuf_en), .busy(dut_busy)
    );

    seq_model model (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start),
        .hold_cycles(hold_cycles),
        .stretch(ref_stretch), .tsel(ref_tsel), .tbuf_en(ref_tbuf_en), .busy(ref_busy)
    );

    always #2 clk = ~clk;

    // ---- tallies --------------------------------------------------------------
    bit  checking = 1'b0;
    int  mismatches = 0;
    int  order_errors = 0;
    int  width_errors = 0;
    int  missed_targets = 0;
    int  visits [8];
    int  stretch_rises = 0;
    int  last_width = -1;
    int  rise_edge = 0;
    int  edge_count = 0;
    real tsel_rise_ns = -1.0e9;
    logic prev_stretch = 1'b0;
    logic prev_tsel = 1'b0;

    function automatic string state_name(input int s);
        case (s)
            dut.IDLE:     return "IDLE";
            dut.BUF_UP:   return "BUF_UP";
            dut.SEL_UP:   return "SEL_UP";
            dut.READY:    return "READY";
            dut.STRETCH:  return "STRETCH";
            dut.TAIL:     return "TAIL";
            dut.REARM:    return "REARM";
            dut.SEL_DOWN: return "SEL_DOWN";
            default:      return "unknown";
        endcase
    endfunction

    task automatic report_mismatch(input string port, input logic got, input logic want);
        mismatches++;
        if (mismatches <= 20)
            $display("mismatch at %0.1f ns: %s is %b, model %b (state %s)",
                     $realtime, port, got, want, state_name(dut.state));
    endtask

    task automatic report_order(input string what);
        order_errors++;
        if (order_errors <= 20)
            $display("order error at %0.1f ns: %s (state %s)", $realtime, what, state_name(dut.state));
    endtask

    // ---- comparison, half a nanosecond after every clk edge -------------------
    always @(clk) begin
        #0.5;
        if (checking) begin
            if (dut_stretch !== ref_stretch) report_mismatch("stretch", dut_stretch, ref_stretch);
            if (dut_tsel    !== ref_tsel)    report_mismatch("tsel",    dut_tsel,    ref_tsel);
            if (dut_tbuf_en !== ref_tbuf_en) report_mismatch("tbuf_en", dut_tbuf_en, ref_tbuf_en);
            if (dut_busy    !== ref_busy)    report_mismatch("busy",    dut_busy,    ref_busy);

            // ordering, independent of the model
            if (dut_stretch === 1'b1 && dut_tsel !== 1'b1)    report_order("stretch high without tsel");
            if (dut_stretch === 1'b1 && dut_tbuf_en !== 1'b1) report_order("stretch high without tbuf_en");
            if (dut_tsel === 1'b1 && dut_tbuf_en !== 1'b1)    report_order("tsel high without tbuf_en");
            if (dut_stretch === 1'b1 && dut_busy !== 1'b1)    report_order("stretch high without busy");
            if (dut_tsel === 1'b1 && prev_tsel !== 1'b1) tsel_rise_ns = $realtime;
            if (dut_stretch === 1'b1 && prev_stretch !== 1'b1) begin
                if ($realtime - tsel_rise_ns < TSEL_LEAD_NS)
                    report_order($sformatf("stretch rose %0.1f ns after tsel", $realtime - tsel_rise_ns));
                if (clk !== 1'b1) report_order("stretch rose on a falling edge");
            end
            if (dut_stretch !== prev_stretch && clk !== 1'b1) report_order("stretch moved on a falling edge");
        end
        prev_stretch = dut_stretch;
        prev_tsel    = dut_tsel;
    end

    // ---- state coverage and stretch widths, by rising edge --------------------
    always @(posedge clk) begin
        #0.5;
        edge_count++;
        if (checking) visits[dut.state]++;
        if (dut_stretch === 1'b1 && rise_edge == 0) begin
            rise_edge = edge_count;
            stretch_rises++;
        end
        if (dut_stretch !== 1'b1 && rise_edge != 0) begin
            last_width = edge_count - rise_edge;
            rise_edge  = 0;
        end
    end

    // ---- drive helpers: inputs move 1 ns after a rising edge -------------------
    task automatic edges(input int k);
        repeat (k) @(posedge clk);
        #1;
    endtask

    task automatic settle_low();
        test_en     = 1'b0;
        start       = 1'b0;
        hold_cycles = '0;
        rst_n       = 1'b0;
        edges(2);
        rst_n = 1'b1;
        edges(1);
    endtask

    // waits for a state, at most limit rising edges; 1 if reached
    task automatic wait_state(input int want, input int limit, output bit reached);
        int k;
        reached = 1'b0;
        for (k = 0; k <= limit; k++) begin
            if (dut.state == want) begin
                reached = 1'b1;
                break;
            end
            edges(1);
        end
    endtask

    // the next rising edge acts in the aimed-at state, or the case missed it
    task automatic aim(input string what, input int want);
        if (dut.state == want) begin
            $display("case %-28s acts in %s", what, state_name(want));
        end else begin
            missed_targets++;
            $display("case %-28s MISSED: aimed at %s, in %s", what, state_name(want), state_name(dut.state));
        end
    endtask

    task automatic check_width(input string what, input int want);
        if (last_width != want) begin
            width_errors++;
            $display("case %-28s stretch %0d periods, want %0d", what, last_width, want);
        end
    endtask

    // brings the test path up and waits for READY
    task automatic bring_up();
        bit reached;
        test_en = 1'b1;
        edges(1);
        wait_state(dut.READY, 100, reached);
    endtask

    // leaves the sequencer idle and reset
    task automatic wind_down();
        bit reached;
        test_en = 1'b0;
        start   = 1'b0;
        rst_n   = 1'b1;
        wait_state(dut.IDLE, 70000, reached);
        edges(3);
    endtask

    // ---- directed: hold_cycles -------------------------------------------------
    task automatic hold_case(input int h);
        bit reached;
        string what;
        what = $sformatf("hold_cycles %0d", h);
        settle_low();
        bring_up();
        hold_cycles = 16'(h);
        start       = 1'b1;
        aim(what, dut.READY);
        edges(1);
        if (h == 0) begin
            aim({what, ", no stretch"}, dut.REARM);
            if (dut_stretch !== 1'b0) width_errors++;
        end else begin
            aim({what, ", stretch"}, dut.STRETCH);
            wait_state(dut.TAIL, h + 2, reached);
            aim({what, ", tail"}, dut.TAIL);
            edges(1);
            aim({what, ", rearm"}, dut.REARM);
            check_width(what, h);
        end
        start = 1'b0;
        edges(2);
        wind_down();
    endtask

    // ---- directed: start held high ----------------------------------------------
    task automatic start_high_case();
        bit reached;
        int rises;
        settle_low();
        hold_cycles = 16'd5;
        start       = 1'b1;
        test_en     = 1'b1;
        rises       = stretch_rises;
        edges(1);
        wait_state(dut.REARM, 200, reached);
        edges(40);
        aim("start held high", dut.REARM);
        if (stretch_rises - rises != 1) begin
            width_errors++;
            $display("case start held high: %0d stretches, want 1", stretch_rises - rises);
        end
        check_width("start held high", 5);

        // start low for one edge rearms it
        start = 1'b0;
        edges(1);
        start = 1'b1;
        aim("start low for one period", dut.READY);
        edges(1);
        aim("start again", dut.STRETCH);
        wait_state(dut.REARM, 20, reached);
        check_width("start again", 5);
        wind_down();
    endtask

    // ---- directed: an event in each state -----------------------------------------
    // Drives the sequencer into a state with test_en high; the caller then acts.
    task automatic drive_to(input int want, output bit reached);
        settle_low();
        hold_cycles = 16'd260;
        case (want)
            dut.IDLE: begin
                test_en = 1'b1;
                edges(5);
                test_en = 1'b0;
                edges(3);
                test_en = 1'b1;
                wait_state(dut.IDLE, 40, reached);
            end
            dut.BUF_UP: begin
                test_en = 1'b1;
                edges(6);
            end
            dut.SEL_UP: begin
                test_en = 1'b1;
                edges(40);
            end
            dut.READY: begin
                bring_up();
                edges(4);
            end
            dut.STRETCH: begin
                bring_up();
                start = 1'b1;
                edges(131);
            end
            dut.TAIL: begin
                bring_up();
                hold_cycles = 16'd2;
                start       = 1'b1;
                wait_state(dut.TAIL, 10, reached);
            end
            dut.REARM: begin
                bring_up();
                hold_cycles = 16'd2;
                start       = 1'b1;
                wait_state(dut.REARM, 10, reached);
                edges(3);
            end
            dut.SEL_DOWN: begin
                bring_up();
                test_en = 1'b0;
                edges(4);
                test_en = 1'b1;
                edges(4);
            end
        endcase
    endtask

    task automatic test_en_case(input int want);
        bit reached;
        drive_to(want, reached);
        aim({"test_en falls in ", state_name(want)}, want);
        test_en = 1'b0;
        edges(1);
        wind_down();
    endtask

    task automatic reset_case(input int want, input int periods);
        bit reached;
        drive_to(want, reached);
        aim($sformatf("reset %0d in %s", periods, state_name(want)), want);
        rst_n = 1'b0;
        edges(periods);
        rst_n = 1'b1;
        edges(2);
        wind_down();
    endtask

    // test_en falling on the last edge of a stretch
    task automatic last_edge_case();
        bit reached;
        settle_low();
        bring_up();
        hold_cycles = 16'd4;
        start       = 1'b1;
        edges(1);
        edges(3);
        aim("test_en falls, last stretch edge", dut.STRETCH);
        test_en = 1'b0;
        edges(1);
        check_width("test_en falls, last stretch edge", 4);
        wind_down();
    endtask

    // ---- random, fixed seed ---------------------------------------------------------
    task automatic random_run();
        int seed;
        int k;
        int reset_left;
        int pick;
        seed       = SEED;
        reset_left = 0;
        settle_low();
        for (k = 0; k < RANDOM_CYCLES; k++) begin
            // a quarter of the changes come after the falling edge
            if ($unsigned($random(seed)) % 4 == 0) begin
                @(negedge clk);
                #1;
            end else begin
                edges(1);
            end
            if ($unsigned($random(seed)) % 150 == 0) test_en = !test_en;
            if ($unsigned($random(seed)) % 10 == 0)  start   = !start;
            if ($unsigned($random(seed)) % 4 == 0) begin
                pick = $unsigned($random(seed)) % 20;
                if (pick < 14)      hold_cycles = 16'($unsigned($random(seed)) % 5);
                else if (pick < 19) hold_cycles = 16'(5 + $unsigned($random(seed)) % 36);
                else                hold_cycles = 16'(200 + $unsigned($random(seed)) % 101);
            end
            if (reset_left > 0) begin
                reset_left--;
                if (reset_left == 0) rst_n = 1'b1;
            end else if ($unsigned($random(seed)) % 3000 == 0) begin
                rst_n      = 1'b0;
                reset_left = 1 + $unsigned($random(seed)) % 3;
            end
        end
        wind_down();
    endtask

    // ---- run ----------------------------------------------------------------------
    initial begin
        int s;
        int visited;
        int failures;

        settle_low();
        checking = 1'b1;

        hold_case(0);
        hold_case(1);
        hold_case(260);
        hold_case(65535);
        start_high_case();
        for (s = 0; s < 8; s++) test_en_case(s);
        last_edge_case();
        for (s = 0; s < 8; s++) reset_case(s, 1);
        reset_case(dut.STRETCH, 3);
        random_run();

        checking = 1'b0;
        visited  = 0;
        for (s = 0; s < 8; s++) begin
            $display("state %-8s visited on %0d rising edges", state_name(s), visits[s]);
            if (visits[s] > 0) visited++;
        end
        failures = mismatches + order_errors + width_errors + missed_targets;
        $display("mismatches = %0d", mismatches);
        $display("order_errors = %0d", order_errors);
        $display("width_errors = %0d", width_errors);
        $display("missed_targets = %0d", missed_targets);
        $display("states_visited = %0d", visited);
        $display("stretches = %0d", stretch_rises);
        $display("failures = %0d", failures);
        $display("seq_tb: end of run");
        $finish;
    end

    // a bench that hangs must not end quietly
    initial begin
        #5ms;
        $fatal(1, "seq_tb: watchdog at 5 ms");
    end

endmodule
