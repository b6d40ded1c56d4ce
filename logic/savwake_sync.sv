`timescale 1ns / 1ps

module savwake_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n
);

    logic stage;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            stage   <= 1'b1;
            reset_n <= stage;
        end
    end

endmodule

module savwake_request_sync (
    input  logic clk,
    input  logic reset_n,
    input  logic pulse,
    output logic request
);

    logic caught;
    logic stage;
    logic seen;
    logic taken;

    // pulse sets the catch flop directly, so a pulse shorter than a clock period is kept
    always_ff @(negedge clk or posedge pulse) begin
        if (pulse)
            caught <= 1'b1;
        else if (!reset_n || seen)
            caught <= 1'b0;
    end

    // caught rises at any time against clk
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stage <= 1'b0;
            seen  <= 1'b0;
            taken <= 1'b0;
        end else begin
            stage <= caught;
            seen  <= stage;
            taken <= seen;
        end
    end

    // one edge a pulse, at the same edge that clears the catch flop
    assign request = seen && !taken;

endmodule
