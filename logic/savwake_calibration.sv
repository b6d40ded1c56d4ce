`timescale 1ns / 1ps

module savwake_calibration (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       dout,
    input  logic       recal,
    input  logic       wake_clr,
    input  logic       matched,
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
    localparam logic [1:0] ACQUIRE_PERIODS = 2'd3;
    localparam logic [3:0] STEP_LIMIT = 4'd15;
    localparam logic [6:0] CLEAN_LIMIT = 7'd95;
    localparam logic [7:0] HOLD_LIMIT = 8'd255;

    state_t     state;
    logic [2:0] code;
    logic       tone_seen;
    logic       clean_seen;
    logic       floor_seen;
    logic [1:0] acquire_count;
    logic [3:0] step_count;
    logic [6:0] clean_count;
    logic [7:0] hold_count;

    // decisions are taken on the rising edge, so they are read half a period later
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= LISTEN;
            code          <= TOP_CODE;
            ref_sel       <= 1'b0;
            cal_done      <= 1'b0;
            overload      <= 1'b0;
            tone_seen     <= 1'b0;
            clean_seen    <= 1'b0;
            floor_seen    <= 1'b0;
            track         <= 1'b1;
            acquire       <= 1'b1;
            acquire_count <= '0;
            step_count    <= '0;
            clean_count   <= '0;
            hold_count    <= '0;
        end else begin
            if (acquire) begin
                acquire_count <= acquire_count + 2'd1;
                if (acquire_count == ACQUIRE_PERIODS - 2'd1)
                    acquire <= 1'b0;
            end

            if (recal) begin
                restart();
                start_acquire();
            end else begin
                case (state)
                    // wait for a tone above the slice level, two decisions in a row
                    LISTEN: begin
                        tone_seen <= dout;
                        if (dout && tone_seen) begin
                            state      <= STEP;
                            ref_sel    <= 1'b1;
                            track      <= 1'b0;
                            clean_seen <= 1'b0;
                            floor_seen <= 1'b0;
                            step_count <= '0;
                        end
                    end

                    STEP: begin
                        step_count <= step_count + 4'd1;
                        if (dout) begin
                            clean_seen <= 1'b0;
                            if (code == 3'd0) begin
                                floor_seen <= 1'b1;
                                if (floor_seen || step_count == STEP_LIMIT)
                                    finish(1'b1);
                            end else begin
                                code       <= code - 3'd1;
                                state      <= SETTLE;
                                step_count <= '0;
                            end
                        end else begin
                            floor_seen <= 1'b0;
                            clean_seen <= 1'b1;
                            if (clean_seen)
                                finish(1'b0);
                            else if (step_count == STEP_LIMIT)
                                finish(code == 3'd0);
                        end
                    end

                    // one decision is skipped while the envelope follows the new code
                    SETTLE: state <= STEP;

                    HOLD: begin
                        hold_count  <= hold_count + 8'd1;
                        clean_count <= dout ? 7'd0 : clean_count + 7'd1;
                        if (wake_clr || (!dout && clean_count == CLEAN_LIMIT)
                                || (!matched && hold_count == HOLD_LIMIT)) begin
                            restart();
                            if (!matched)
                                start_acquire();
                        end
                    end

                    default: state <= LISTEN;
                endcase
            end
        end
    end

    task automatic finish(input logic too_large);
        state       <= HOLD;
        ref_sel     <= 1'b0;
        cal_done    <= 1'b1;
        overload    <= too_large;
        hold_count  <= '0;
        clean_count <= '0;
    endtask

    task automatic restart();
        state     <= LISTEN;
        code      <= TOP_CODE;
        ref_sel   <= 1'b0;
        cal_done  <= 1'b0;
        overload  <= 1'b0;
        track     <= 1'b1;
        tone_seen <= 1'b0;
    endtask

    task automatic start_acquire();
        acquire       <= 1'b1;
        acquire_count <= '0;
    endtask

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
