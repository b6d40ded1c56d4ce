`timescale 1ns / 1ps

module savwake_logic_reset_tb;

    localparam realtime HALF_PERIOD = 500_000.0;
    localparam realtime SAR_PERIOD = 1.0e9 / 32768.0;
    localparam int EDGES = 8;
    localparam int OUTPUTS = 23;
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
    logic        sar_clk = 1'b0;
    logic        sar_dout = 1'bx;
    logic [1:0]  g1;
    logic [1:0]  g2;
    logic        ref_sel;
    logic        cal_done;
    logic        overload;
    logic        track;
    logic        acquire;
    logic        wake;
    logic        sar_clk_gated;
    logic        sar_sample;
    logic [4:0]  sar_bits;
    logic        sar_valid;
    logic [4:0]  sar_code;
    logic        watching = 1'b0;
    int          unknown = 0;
    int          seed = 5;

    savwake_logic dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // sar_clk starts once reset is asserted, so that no conversion makes the sar known before it
    initial begin
        #(2.7 * HALF_PERIOD + 0.41 * SAR_PERIOD);
        forever #(SAR_PERIOD / 2.0) sar_clk = ~sar_clk;
    end

    // sar comparator, deciding at random
    always @(posedge sar_clk_gated)
        sar_dout <= #1000 1'($random(seed));

    function automatic int unknown_count();
        logic [OUTPUTS-1:0] outputs = {g1, g2, ref_sel, cal_done, overload, track, acquire, wake,
                                       sar_clk_gated, sar_sample, sar_bits, sar_valid, sar_code};
        int count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if ((outputs[index] === 1'bx) || (outputs[index] === 1'bz))
                count++;
        return count;
    endfunction

    // the sar outputs are checked at every sar_clk edge of the window after a reset
    always @(sar_clk)
        if (watching)
            #1 unknown += unknown_count();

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
        #(0.3 * HALF_PERIOD) pulse_reset(state);
    endtask

    task automatic pulse_reset(input string state);
        int counted;
        rst_n = 1'b0;
        dout = 1'bx;
        sar_dout = 1'bx;
        wake_word = 'x;
        max_errors = 'x;
        #(4 * HALF_PERIOD) rst_n = 1'b1;
        counted = unknown;
        watching = 1'b1;
        #1 unknown += unknown_count();
        repeat (EDGES) begin
            @(negedge clk);
            #1 unknown += unknown_count();
        end
        watching = 1'b0;
        $display("reset in %s: %0d unknown", state, unknown - counted);
    endtask

    // reset at a quarter or three quarters of a sar_clk period into the state, inside or outside
    // the comparator's clock pulse
    task automatic reset_sar_here(input string state, input logic reached, input real fraction);
        if (!reached) begin
            $display("state %s not reached", state);
            $fatal(1, "reset test could not drive the sar into %s", state);
        end
        #(fraction * SAR_PERIOD) pulse_reset(state);
    endtask

    task automatic sar_trial(input int bit_index, input real fraction);
        @(negedge clk);
        wait (dut.sar.trial === 1'b1 && dut.sar.index === 3'(bit_index));
        reset_sar_here($sformatf("sar trial of bit %0d", bit_index), sar_bits[bit_index] === 1'b1, fraction);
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

        known_inputs();
        @(negedge clk);
        @(posedge sar_sample);
        reset_sar_here("sar sample", sar_sample === 1'b1 && sar_bits === 5'd0, 0.25);

        for (int bit_index = 4; bit_index >= 0; bit_index--)
            sar_trial(bit_index, bit_index % 2 ? 0.25 : 0.75);

        known_inputs();
        @(negedge clk);
        @(posedge sar_valid);
        reset_sar_here("sar result", sar_valid === 1'b1 && dut.sar.trial === 1'b0, 0.5);

        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "unknown outputs after reset");
        $finish(0);
    end

endmodule
