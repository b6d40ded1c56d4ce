`timescale 1ns / 1ps

module savwake_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout,
    input  logic        recal,
    input  logic        wake_clr,
    input  logic [15:0] wake_word,
    input  logic [3:0]  max_errors,
    input  logic        sar_clk,
    input  logic        sar_dout,
    output logic [1:0]  g1,
    output logic [1:0]  g2,
    output logic        ref_sel,
    output logic        cal_done,
    output logic        overload,
    output logic        track,
    output logic        acquire,
    output logic        wake,
    output logic        sar_clk_gated,
    output logic        sar_sample,
    output logic [4:0]  sar_bits,
    output logic        sar_valid,
    output logic [4:0]  sar_code
);

    logic reset_n;
    logic recal_request;
    logic clear_request;
    logic matched;

    savwake_reset_sync reset_sync (
        .clk    (clk),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    savwake_request_sync recal_sync (
        .clk    (clk),
        .reset_n(reset_n),
        .pulse  (recal),
        .request(recal_request)
    );

    savwake_request_sync clear_sync (
        .clk    (clk),
        .reset_n(reset_n),
        .pulse  (wake_clr),
        .request(clear_request)
    );

    savwake_calibration calibration (
        .clk     (clk),
        .reset_n (reset_n),
        .dout    (dout),
        .recal   (recal_request),
        .wake_clr(clear_request),
        .matched (matched),
        .g1      (g1),
        .g2      (g2),
        .ref_sel (ref_sel),
        .cal_done(cal_done),
        .overload(overload),
        .track   (track),
        .acquire (acquire)
    );

    // the correlator runs while cal_done is high, from calibration end to the return to LISTEN
    savwake_correlator correlator (
        .clk       (clk),
        .reset_n   (reset_n),
        .dout      (dout),
        .active    (cal_done),
        .wake_clr  (clear_request),
        .wake_word (wake_word),
        .max_errors(max_errors),
        .matched   (matched),
        .wake      (wake)
    );

    savwake_sar sar (
        .sar_clk      (sar_clk),
        .reset_n      (reset_n),
        .clk          (clk),
        .sar_dout     (sar_dout),
        .sar_clk_gated(sar_clk_gated),
        .sar_sample   (sar_sample),
        .sar_bits     (sar_bits),
        .sar_valid    (sar_valid),
        .sar_code     (sar_code)
    );

endmodule
