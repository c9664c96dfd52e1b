// ============================================================================
// seq.sv  Test-mode sequencer of minthold
// ============================================================================
`timescale 1ns/1ps

module seq #(
    parameter int BUF_CYCLES    = 16,  // buffer bias settling, 64 ns
    parameter int SETTLE_CYCLES = 56   // tsel to stretch, at least 226 ns
) (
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

    typedef enum logic [2:0] {
        IDLE,      // test path off
        BUF_UP,    // tbuf_en up, waiting BUF_CYCLES before tsel
        SEL_UP,    // tsel up, waiting SETTLE_CYCLES
        READY,     // test path settled: start accepted
        STRETCH,   // stretch high, counting hold_cycles periods
        TAIL,      // stretch low, busy high for one more period
        REARM,     // waiting for start low
        SEL_DOWN   // tsel low, waiting BUF_CYCLES before tbuf_en falls
    } state_t;

    state_t      state;
    logic [15:0] count;
    logic        sel_req;
    logic        buf_req;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= '0;
            stretch <= 1'b0;
            sel_req <= 1'b0;
            buf_req <= 1'b0;
            busy    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (test_en) begin
                        buf_req <= 1'b1;
                        count   <= 16'(BUF_CYCLES - 1);
                        state   <= BUF_UP;
                    end
                end
                BUF_UP: begin
                    if (!test_en) begin
                        count <= 16'(BUF_CYCLES - 1);
                        state <= SEL_DOWN;
                    end else if (count == 0) begin
                        sel_req <= 1'b1;
                        count   <= 16'(SETTLE_CYCLES - 1);
                        state   <= SEL_UP;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                SEL_UP: begin
                    if (!test_en) begin
                        sel_req <= 1'b0;
                        count   <= 16'(BUF_CYCLES - 1);
                        state   <= SEL_DOWN;
                    end else if (count == 0) begin
                        state <= READY;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                READY: begin
                    if (!test_en) begin
                        sel_req <= 1'b0;
                        count   <= 16'(BUF_CYCLES - 1);
                        state   <= SEL_DOWN;
                    end else if (start) begin
                        if (hold_cycles != 0) begin
                            stretch <= 1'b1;
                            busy    <= 1'b1;
                            count   <= hold_cycles - 1'b1;
                            state   <= STRETCH;
                        end else begin
                            state <= REARM;
                        end
                    end
                end
                STRETCH: begin
                    // stretch rose at the edge that entered this state; it falls at the
                    // edge where count has run down, hold_cycles periods later
                    if (count == 0) begin
                        stretch <= 1'b0;
                        state   <= TAIL;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                TAIL: begin
                    busy  <= 1'b0;
                    state <= REARM;
                end
                REARM: begin
                    if (!test_en) begin
                        sel_req <= 1'b0;
                        count   <= 16'(BUF_CYCLES - 1);
                        state   <= SEL_DOWN;
                    end else if (!start) begin
                        state <= READY;
                    end
                end
                SEL_DOWN: begin
                    if (count == 0) begin
                        buf_req <= 1'b0;
                        state   <= IDLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                default: begin
                    state   <= IDLE;
                    stretch <= 1'b0;
                    sel_req <= 1'b0;
                    buf_req <= 1'b0;
                    busy    <= 1'b0;
                end
            endcase
        end
    end

    // Test path outputs on the falling edge. tsel and tbuf_en move half a period after
    // the state machine asks, in the track phase: the amux then switches while the core
    // drives the hold node, and no held sample shares charge with the buffer input.
    // They take reset only through the requests, so a reset in a stretch drops them half
    // a period after stretch, never before it. rst_n must therefore be low over a rising
    // edge of clk and the falling edge after it.
    always_ff @(negedge clk) begin
        tsel    <= sel_req;
        tbuf_en <= buf_req;
    end

endmodule
