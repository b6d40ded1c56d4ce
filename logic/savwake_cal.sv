`timescale 1ns / 1ps

module savwake_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic [1:0] g1,
    output logic [1:0] g2,
    output logic       ref_sel,
    output logic       cal_done,
    output logic       overload,
    output logic       track,
    output logic       acquire
);

    typedef enum logic [1:0] {
        LISTEN = 2'd0,
        STEP   = 2'd1,
        SETTLE = 2'd2,
        HOLD   = 2'd3
    } state_t;

    localparam logic [2:0] TOP_CODE = 3'd6;

    // release can fall just before an edge, so three edges give at least 2 ms
    localparam logic [1:0] ACQUIRE_PERIODS = 2'd3;

    state_t     state;
    logic [2:0] code;
    logic       tone_seen;
    logic       clean_seen;
    logic       floor_seen;
    logic [1:0] acquire_count;

    // decisions are taken on the rising edge, so they are read half a period later
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= LISTEN;
            code         <= TOP_CODE;
            ref_sel      <= 1'b0;
            cal_done     <= 1'b0;
            overload     <= 1'b0;
            tone_seen    <= 1'b0;
            clean_seen   <= 1'b0;
            floor_seen   <= 1'b0;
            track        <= 1'b1;
            acquire      <= 1'b1;
            acquire_count <= '0;
        end else begin
            if (acquire) begin
                acquire_count <= acquire_count + 2'd1;
                if (acquire_count == ACQUIRE_PERIODS - 2'd1)
                    acquire <= 1'b0;
            end

            case (state)
                // wait for a tone above the slice level, two decisions in a row
                LISTEN: begin
                    tone_seen <= dout;
                    if (dout && tone_seen) begin
                        state   <= STEP;
                        ref_sel <= 1'b1;
                        track   <= 1'b0;
                    end
                end

                STEP: begin
                    if (dout) begin
                        clean_seen   <= 1'b0;
                        if (code == 3'd0) begin
                            floor_seen   <= 1'b1;
                            if (floor_seen) begin
                                state    <= HOLD;
                                ref_sel  <= 1'b0;
                                cal_done <= 1'b1;
                                overload <= 1'b1;
                            end
                        end else begin
                            code  <= code - 3'd1;
                            state <= SETTLE;
                        end
                    end else begin
                        floor_seen   <= 1'b0;
                        clean_seen   <= 1'b1;
                        if (clean_seen) begin
                            state    <= HOLD;
                            ref_sel  <= 1'b0;
                            cal_done <= 1'b1;
                        end
                    end
                end

                // one decision is skipped while the envelope follows the new code
                SETTLE: state <= STEP;

                HOLD: ;

                default: state <= LISTEN;
            endcase
        end
    end

    // vga1 takes the lower three steps, vga2 the upper three
    always_comb begin
        if (code > 3'd3) begin
            g1 = 2'd3;
            g2 = 2'(code - 3'd3);
        end else begin
            g1 = 2'(code);
            g2 = 2'd0;
        end
    end

endmodule
