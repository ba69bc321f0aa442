// Espalto test-mode sequencer

`timescale 1ns / 1ps

module espalto_seq #(
    parameter int CHOP_OFF_TICKS = 8,
    parameter int RRL_OFF_TICKS = 8,
    parameter int LOOP_ON_TICKS = 24
) (
    input  logic tick,
    input  logic pd,
    input  logic rst_n,
    input  logic tm_strobe,
    output logic chop_en,
    output logic rrl_en,
    output logic atest_en
);

    // The state is the three enables themselves, so every output comes straight from a
    // flop and never glitches while the state changes.
    typedef enum logic [2:0] {
        NORMAL   = 3'b011,
        CHOP_OFF = 3'b100,
        RRL_OFF  = 3'b101,
        LOOP_ON  = 3'b111
    } state_t;

    localparam int COUNT_BITS = $clog2(LOOP_ON_TICKS + 1);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic strobe_meta, strobe_sync, strobe_last;
    logic clear_n, start;

    // hold everything in normal through reset and power-down
    // tick stops in power-down, so pd must clear the flops without a clock edge.
    assign clear_n = rst_n & ~pd;

    // synchronise the strobe
    // The chain comes out of reset high, so a strobe held high across a wake or a reset is
    // not taken as a new one. Only a rising edge seen while awake starts a sequence.
    always_ff @(posedge tick or negedge clear_n) begin
        if (!clear_n) begin
            strobe_meta <= 1'b1;
            strobe_sync <= 1'b1;
            strobe_last <= 1'b1;
        end else begin
            strobe_meta <= tm_strobe;
            strobe_sync <= strobe_meta;
            strobe_last <= strobe_sync;
        end
    end

    assign start = strobe_sync & ~strobe_last;

    // step through the test states
    // Each state is entered with its count minus one and left on the tick after the
    // count reaches zero, so it lasts exactly its number of ticks. A strobe during a
    // sequence is ignored.
    always_ff @(posedge tick or negedge clear_n) begin
        if (!clear_n) begin
            state <= NORMAL;
            count <= '0;
        end else begin
            case (state)
                NORMAL: begin
                    if (start) begin
                        state <= CHOP_OFF;
                        count <= COUNT_BITS'(CHOP_OFF_TICKS - 1);
                    end
                end
                CHOP_OFF: begin
                    if (count == '0) begin
                        state <= RRL_OFF;
                        count <= COUNT_BITS'(RRL_OFF_TICKS - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                RRL_OFF: begin
                    if (count == '0) begin
                        state <= LOOP_ON;
                        count <= COUNT_BITS'(LOOP_ON_TICKS - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                LOOP_ON: begin
                    if (count == '0) begin
                        state <= NORMAL;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                default: begin
                    state <= NORMAL;
                    count <= '0;
                end
            endcase
        end
    end

    assign atest_en = state[2];
    assign rrl_en = state[1];
    assign chop_en = state[0];

endmodule
