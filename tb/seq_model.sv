// ============================================================================
// seq_model.sv  Cycle model of the test-mode sequencer
// ============================================================================
`timescale 1ns/1ps

// Written from the timing rules, by edge numbers rather than states. Edge n
// is the n-th rising edge of clk.
module seq_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        start,
    input  logic [15:0] hold_cycles,
    output logic        stretch,
    output logic        tsel,
    output logic        tbuf_en,
    output logic        busy
);

    // buffer request to tsel request, and tsel request to the first edge
    // that takes start (tsel itself moves half a period after its request)
    localparam int BUF_PERIODS = 16;
    localparam int SEL_PERIODS = 57;

    // test path: off, on (coming up or up), going down
    typedef enum {OFF, ON, DOWN} path_t;

    path_t path;
    int    n;            // rising edges seen
    int    on_edge;      // edge that asked for the buffer
    int    down_edge;    // edge that dropped tsel's request
    int    stretch_end;  // edge at which stretch falls
    int    busy_end;     // edge at which busy falls
    int    free_edge;    // first edge after a hold that looks at the inputs again
    bit    wait_low;     // start must be seen low before the next stretch
    logic  buf_req;
    logic  sel_req;

    initial n = 0;

    // ---- rising edge: requests, stretch, busy -----------------------------
    always @(posedge clk) begin
        n = n + 1;
        if (rst_n !== 1'b1) begin
            path      = OFF;
            buf_req   = 1'b0;
            sel_req   = 1'b0;
            stretch   = 1'b0;
            busy      = 1'b0;
            wait_low  = 1'b0;
            free_edge = 0;
        end else begin
            case (path)
                OFF: begin
                    if (test_en) begin
                        path      = ON;
                        on_edge   = n;
                        buf_req   = 1'b1;
                        wait_low  = 1'b0;
                        free_edge = 0;
                    end
                end

                ON: begin
                    // a hold runs to its end whatever test_en and start do
                    if (n == stretch_end && stretch) stretch = 1'b0;
                    if (n == busy_end && busy)       busy    = 1'b0;

                    if (n >= free_edge) begin
                        if (!test_en) begin
                            path      = DOWN;
                            down_edge = n;
                            sel_req   = 1'b0;
                        end else begin
                            if (n == on_edge + BUF_PERIODS) sel_req = 1'b1;
                            if (n >= on_edge + BUF_PERIODS + SEL_PERIODS) begin
                                if (!start) begin
                                    wait_low = 1'b0;
                                end else if (!wait_low) begin
                                    wait_low = 1'b1;
                                    if (hold_cycles == 0) begin
                                        free_edge = n + 1;
                                    end else begin
                                        stretch     = 1'b1;
                                        busy        = 1'b1;
                                        stretch_end = n + hold_cycles;
                                        busy_end    = n + hold_cycles + 1;
                                        free_edge   = n + hold_cycles + 2;
                                    end
                                end
                            end
                        end
                    end
                end

                DOWN: begin
                    if (n == down_edge + BUF_PERIODS) begin
                        buf_req = 1'b0;
                        path    = OFF;
                    end
                end
            endcase
        end
    end

    // ---- falling edge: the test path follows the requests ------------------
    always @(negedge clk) begin
        tsel    = sel_req;
        tbuf_en = buf_req;
    end

endmodule
