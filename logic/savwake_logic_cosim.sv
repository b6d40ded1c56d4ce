`timescale 1ns / 1ps

// d_cosim lists vector bits from the left, so index 0 is the first pin of the bridge
module savwake_logic_cosim (
    input  logic [0:26] pins_in,
    output logic [0:22] pins_out
);

    savwake_logic logic_top (
        .clk          (pins_in[0]),
        .rst_n        (pins_in[1]),
        .dout         (pins_in[2]),
        .recal        (pins_in[3]),
        .wake_clr     (pins_in[4]),
        .wake_word    (pins_in[5:20]),
        .max_errors   (pins_in[21:24]),
        .sar_clk      (pins_in[25]),
        .sar_dout     (pins_in[26]),
        .g1           (pins_out[0:1]),
        .g2           (pins_out[2:3]),
        .ref_sel      (pins_out[4]),
        .cal_done     (pins_out[5]),
        .overload     (pins_out[6]),
        .track        (pins_out[7]),
        .acquire      (pins_out[8]),
        .wake         (pins_out[9]),
        .sar_clk_gated(pins_out[10]),
        .sar_sample   (pins_out[11]),
        .sar_bits     (pins_out[12:16]),
        .sar_valid    (pins_out[17]),
        .sar_code     (pins_out[18:22])
    );

endmodule
