`timescale 1ns / 1ps

module savwake_cal_reset_tb;

    localparam realtime HALF_PERIOD = 500_000.0;
    localparam int EDGES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       dout = 1'bx;
    logic [1:0] g1;
    logic [1:0] g2;
    logic       ref_sel;
    logic       cal_done;
    logic       overload;
    logic       track;
    logic       acquire;
    logic [8:0] unknown = '0;

    savwake_cal dut (.*);

    always #HALF_PERIOD clk = ~clk;

    function automatic logic [8:0] unknown_bits();
        logic [8:0] outputs = {g1, g2, ref_sel, cal_done, overload, track, acquire};
        logic [8:0] bits;
        for (int index = 0; index < 9; index++)
            bits[index] = (outputs[index] === 1'bx) || (outputs[index] === 1'bz);
        return bits;
    endfunction

    initial begin
        // reset asserted and released away from both clock edges, dout unknown throughout
        #(2.6 * HALF_PERIOD) rst_n = 1'b0;
        #(4 * HALF_PERIOD) rst_n = 1'b1;
        #1 unknown |= unknown_bits();

        repeat (EDGES) begin
            @(negedge clk);
            #1 unknown |= unknown_bits();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
