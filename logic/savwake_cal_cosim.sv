`timescale 1ns / 1ps

// d_cosim lists vector bits from the left, so index 0 is the first pin of the bridge
module savwake_cal_cosim (
    input  logic [0:2] pins_in,
    output logic [0:8] pins_out
);

    savwake_cal cal (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .dout    (pins_in[2]),
        .g1      (pins_out[0:1]),
        .g2      (pins_out[2:3]),
        .ref_sel (pins_out[4]),
        .cal_done(pins_out[5]),
        .overload(pins_out[6]),
        .track   (pins_out[7]),
        .acquire (pins_out[8])
    );

endmodule
