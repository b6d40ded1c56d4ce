`timescale 1ns / 1ps

module savwake_sar (
    input  logic       sar_clk,
    input  logic       reset_n,
    input  logic       clk,
    input  logic       sar_dout,
    output logic       sar_clk_gated,
    output logic       sar_sample,
    output logic [4:0] sar_bits,
    output logic       sar_valid,
    output logic [4:0] sar_code
);

    logic       sar_reset_n;
    logic       clk_stage;
    logic       clk_synced;
    logic       clk_last;
    logic       start;
    logic       trial;
    logic [2:0] index;
    logic [4:0] result;

    // reset of the sar_clk domain
    savwake_reset_sync reset_sync (
        .clk    (sar_clk),
        .rst_n  (reset_n),
        .reset_n(sar_reset_n)
    );

    // falling edge of clk
    always_ff @(negedge sar_clk or negedge sar_reset_n) begin
        if (!sar_reset_n) begin
            clk_stage  <= 1'b0;
            clk_synced <= 1'b0;
            clk_last   <= 1'b0;
        end else begin
            clk_stage  <= clk;
            clk_synced <= clk_stage;
            clk_last   <= clk_synced;
        end
    end

    assign start = clk_last && !clk_synced;

    // The comparator decides on the rising edge between two falling edges, so a trial bit is
    // set on one falling edge and read on the next.
    always_ff @(negedge sar_clk or negedge sar_reset_n) begin
        if (!sar_reset_n) begin
            sar_sample <= 1'b0;
            trial      <= 1'b0;
            index      <= '0;
            result     <= '0;
            sar_valid  <= 1'b0;
            sar_code   <= '0;
        end else if (start) begin
            sar_sample <= 1'b1;
            trial      <= 1'b0;
            result     <= '0;
            sar_valid  <= 1'b0;
        end else if (sar_sample) begin
            sar_sample <= 1'b0;
            trial      <= 1'b1;
            index      <= 3'd4;
            result     <= 5'b10000;
        end else if (trial) begin
            if (index == 3'd0) begin
                trial     <= 1'b0;
                result    <= '0;
                sar_valid <= 1'b1;
                sar_code  <= {result[4:1], result[0] & sar_dout};
            end else begin
                index                 <= index - 3'd1;
                result[index]         <= sar_dout;
                result[index - 3'd1]  <= 1'b1;
            end
        end
    end

    assign sar_bits = result;

    savwake_clock_gate comparator_gate (
        .clk   (sar_clk),
        .enable(trial),
        .gated (sar_clk_gated)
    );

endmodule

// The flow places the kit's latch-based gate, whose latch is open while clk is low.
module savwake_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic enable_held;

    always_latch begin
        if (!clk)
            enable_held = enable;
    end

    assign gated = clk && enable_held;
`endif

endmodule
