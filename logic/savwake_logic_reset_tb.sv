`timescale 1ns / 1ps

module savwake_logic_reset_tb;

    localparam realtime HALF_PERIOD = 500_000.0;
    localparam int EDGES = 8;
    localparam int OUTPUTS = 10;
    localparam int CALIBRATION_LIMIT = 40;

    // reads the same in either bit order, so a fault in the correlator still reaches wake
    localparam logic [15:0] WORD = 16'h0FF0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        dout = 1'bx;
    logic        recal = 1'b0;
    logic        wake_clr = 1'b0;
    logic [15:0] wake_word = 'x;
    logic [3:0]  max_errors = 'x;
    logic [1:0]  g1;
    logic [1:0]  g2;
    logic        ref_sel;
    logic        cal_done;
    logic        overload;
    logic        track;
    logic        acquire;
    logic        wake;
    int          unknown = 0;

    savwake_logic dut (.*);

    always #HALF_PERIOD clk = ~clk;

    function automatic int unknown_count();
        logic [OUTPUTS-1:0] outputs = {g1, g2, ref_sel, cal_done, overload, track, acquire, wake};
        int count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if ((outputs[index] === 1'bx) || (outputs[index] === 1'bz))
                count++;
        return count;
    endfunction

    // the comparator's output settles 1 us after the rising edge
    task automatic decide(input logic value);
        @(posedge clk);
        #1000 dout = value;
        @(negedge clk);
        #1;
    endtask

    // reset asserted and released away from both clock edges, every input the logic may ignore unknown
    task automatic reset_here(input string state, input logic reached);
        int counted;
        if (!reached) begin
            $display("state %s not reached", state);
            $fatal(1, "reset test could not drive the logic into %s", state);
        end
        @(posedge clk);
        #(0.3 * HALF_PERIOD) rst_n = 1'b0;
        dout = 1'bx;
        wake_word = 'x;
        max_errors = 'x;
        #(4 * HALF_PERIOD) rst_n = 1'b1;
        counted = unknown;
        #1 unknown += unknown_count();
        repeat (EDGES) begin
            @(negedge clk);
            #1 unknown += unknown_count();
        end
        $display("reset in %s: %0d unknown", state, unknown - counted);
    endtask

    task automatic known_inputs();
        dout = 1'b0;
        wake_word = WORD;
        max_errors = 4'd3;
        repeat (4) decide(1'b0);
    endtask

    task automatic start_calibration();
        known_inputs();
        decide(1'b1);
        decide(1'b1);
    endtask

    // clean decisions until cal_done, so that a fault in the steps still reaches HOLD
    task automatic calibrate();
        start_calibration();
        for (int decision = 0; decision < CALIBRATION_LIMIT && !cal_done; decision++)
            decide(1'b0);
    endtask

    initial begin
        // first reset from power-up
        #(2.6 * HALF_PERIOD) rst_n = 1'b0;
        #(4 * HALF_PERIOD) rst_n = 1'b1;
        #1 unknown += unknown_count();
        repeat (EDGES) begin
            @(negedge clk);
            #1 unknown += unknown_count();
        end

        known_inputs();
        reset_here("LISTEN", !ref_sel && !cal_done);

        start_calibration();
        reset_here("STEP", ref_sel && !cal_done);

        start_calibration();
        decide(1'b1);
        reset_here("SETTLE", ref_sel && {g1, g2} != 4'b1111);

        calibrate();
        reset_here("HOLD", cal_done && !wake);

        calibrate();
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            repeat (4) decide(WORD[bit_index]);
        reset_here("HOLD with wake", cal_done && wake);

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
