`timescale 1ns / 1ps

module savwake_logic_tb;

    localparam realtime HALF_PERIOD = 500_000.0;
    localparam realtime MCU_PERIOD = 1.0e9 / 32768.0;
    localparam logic [15:0] WORD = 16'h0F35;
    localparam logic [15:0] FEWEST_ZEROS = 16'h0FFF;
    localparam logic [15:0] FEWEST_ONES = 16'h000F;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dout = 1'b0;
    logic        recal = 1'b0;
    logic        wake_clr = 1'b0;
    logic [15:0] wake_word = WORD;
    logic [3:0]  max_errors = 4'd3;
    logic        sar_clk = 1'b0;
    logic        sar_dout = 1'b0;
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

    int passed = 0;
    int failed = 0;

    savwake_logic dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // gain code from the vga settings, -1 for a pair that is no code
    function automatic int code();
        for (int index = 0; index <= 6; index++)
            if (g1 == 2'(index > 3 ? 3 : index) && g2 == 2'(index > 3 ? index - 3 : 0))
                return index;
        return -1;
    endfunction

    function automatic string outputs();
        return $sformatf("code %0d (g1 %0d, g2 %0d), ref_sel %b, cal_done %b, overload %b, track %b, acquire %b, wake %b",
                         code(), g1, g2, ref_sel, cal_done, overload, track, acquire, wake);
    endfunction

    task automatic check(input string name, input logic condition, input string detail = "");
        if (condition === 1'b1) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            if (detail == "")
                $display("FAIL  %s: %s", name, outputs());
            else
                $display("FAIL  %s: %s", name, detail);
        end
    endtask

    // the comparator's output settles 1 us after the rising edge and is read at the falling edge
    task automatic decide(input logic value);
        @(posedge clk);
        #1000 dout = value;
        @(negedge clk);
        #1;
    endtask

    task automatic decide_many(input logic value, input int count);
        repeat (count) decide(value);
    endtask

    task automatic assert_reset();
        @(posedge clk);
        #(0.3 * HALF_PERIOD) rst_n = 1'b0;
    endtask

    // released away from both edges, then past the synchronizer and acquire
    task automatic release_reset();
        #(2 * HALF_PERIOD) rst_n = 1'b1;
        decide_many(1'b0, 5);
    endtask

    task automatic restart_logic(input logic [15:0] word = WORD, input logic [3:0] errors = 4'd3);
        recal = 1'b0;
        wake_clr = 1'b0;
        wake_word = word;
        max_errors = errors;
        assert_reset();
        release_reset();
    endtask

    function automatic logic at_listen();
        return !ref_sel && !cal_done && !overload && track && code() == 6;
    endfunction

    task automatic start_calibration();
        decide(1'b1);
        decide(1'b1);
    endtask

    task automatic calibrate(input int steps = 0);
        start_calibration();
        repeat (steps) begin
            decide(1'b1);
            decide(1'b1);
        end
        decide(1'b0);
        decide(1'b0);
    endtask

    task automatic step_to_floor();
        start_calibration();
        repeat (6) begin
            decide(1'b1);
            decide(1'b1);
        end
    endtask

    // one decision a sample, four a bit, most significant bit first; flip inverts chosen samples
    task automatic send_word(input logic [15:0] word, input logic [63:0] flip, output int woke_at);
        woke_at = -1;
        for (int sample = 0; sample < 64; sample++) begin
            decide(word[15 - sample / 4] ^ flip[sample]);
            if (wake && woke_at < 0)
                woke_at = sample + 1;
        end
    endtask

    // samples 1 of the first count bits, every one of them compared
    function automatic logic [63:0] compared_flips(input int count);
        logic [63:0] flip = '0;
        for (int bit_index = 0; bit_index < count; bit_index++)
            flip[4 * bit_index + 1] = 1'b1;
        return flip;
    endfunction

    function automatic logic [63:0] first_sample_flips();
        logic [63:0] flip = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            flip[4 * bit_index] = 1'b1;
        return flip;
    endfunction

    // count falling edges until the condition holds, at most limit
    task automatic edges_until_return(input int limit, output int edges);
        edges = -1;
        for (int edge_index = 1; edge_index <= limit; edge_index++) begin
            decide(1'b0);
            if (!cal_done && edges < 0)
                edges = edge_index;
        end
    endtask

    // pulses run beside the decisions
    realtime recal_delay;
    realtime clear_delay;
    event    recal_event;
    event    clear_event;

    always @(recal_event) begin
        #(recal_delay) recal = 1'b1;
        #(MCU_PERIOD) recal = 1'b0;
    end

    always @(clear_event) begin
        #(clear_delay) wake_clr = 1'b1;
        #(MCU_PERIOD) wake_clr = 1'b0;
    end

    task automatic pulse_recal(input realtime delay);
        recal_delay = delay;
        -> recal_event;
    endtask

    task automatic pulse_wake_clr(input realtime delay);
        clear_delay = delay;
        -> clear_event;
    endtask

    // decisions of silence, with the edge of the return and the last edge with acquire high
    task automatic observe(input int limit, output int returned, output int acquired);
        returned = -1;
        acquired = -1;
        for (int edge_index = 1; edge_index <= limit; edge_index++) begin
            decide(1'b0);
            if (!cal_done && returned < 0)
                returned = edge_index;
            if (acquire)
                acquired = edge_index;
        end
    endtask

    task automatic check_reset();
        int high_edges;
        int woke_at;

        // asynchronous assertion, then release through two falling edges
        restart_logic();
        assert_reset();
        #1000;
        check("reset sets code 6 and vslice", code() == 6 && g1 == 2'd3 && g2 == 2'd3 && !ref_sel);
        check("reset clears cal_done, overload and wake", !cal_done && !overload && !wake);
        check("reset raises track and acquire", track && acquire);

        #(2 * HALF_PERIOD) rst_n = 1'b1;
        high_edges = 0;
        for (int edge_index = 1; edge_index <= 6; edge_index++) begin
            @(negedge clk);
            #1;
            if (acquire)
                high_edges = edge_index;
        end
        check("acquire falls at the fifth falling edge after release", high_edges == 4,
              $sformatf("acquire high after %0d edges", high_edges));

        // tone from the release on: the first two edges only release the synchronizer
        restart_logic();
        assert_reset();
        dout = 1'b1;
        #(2 * HALF_PERIOD) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #1 check("decisions at the two edges after release are ignored", !ref_sel);
        @(negedge clk);
        #1 check("listening starts at the third edge after release", ref_sel && !track);
    endtask

    task automatic check_listen();
        restart_logic();
        decide(1'b1);
        decide(1'b0);
        decide(1'b1);
        decide(1'b0);
        check("single tone decisions do not start calibration", at_listen());
        start_calibration();
        check("two tone decisions select vovl and lower track",
              ref_sel && !track && !cal_done && code() == 6);
    endtask

    task automatic check_steps();
        logic table_kept = 1'b1;
        string codes = "";

        restart_logic();
        start_calibration();
        decide(1'b1);
        check("overload lowers the code by one, g2 first", code() == 5 && g1 == 2'd3 && g2 == 2'd2);
        decide(1'b1);
        check("settle skips one decision", code() == 5 && ref_sel);
        for (int step = 4; step >= 0; step--) begin
            decide(1'b1);
            if (code() != step)
                table_kept = 1'b0;
            codes = {codes, $sformatf(" %0d", code())};
            decide(1'b1);
        end
        check("codes 4 to 0 follow the gain table", table_kept, {"codes", codes});
        decide(1'b1);
        check("one overload at code 0 keeps stepping", code() == 0 && !cal_done && ref_sel);
        decide(1'b1);
        check("two overloads at code 0 end with overload", code() == 0 && cal_done && overload && !ref_sel);

        restart_logic();
        calibrate(1);
        check("two clean decisions hold the code", code() == 5 && cal_done && !overload && !ref_sel && !track);

        restart_logic();
        start_calibration();
        decide(1'b0);
        decide(1'b1);
        decide(1'b1);
        decide(1'b0);
        check("a clean decision between overloads does not hold", code() == 5 && !cal_done);
        decide(1'b0);
        check("clean pair after a step holds code 5", code() == 5 && cal_done && !overload);

        restart_logic();
        calibrate(2);
        decide_many(1'b1, 10);
        check("code held in HOLD against tone", code() == 4 && cal_done);
    endtask

    task automatic check_step_limit();
        restart_logic();
        step_to_floor();
        for (int decision = 1; decision <= 15; decision++)
            decide(decision % 2);
        check("15 decisions at code 0 stay in STEP", !cal_done && ref_sel && code() == 0);
        decide(1'b0);
        check("the 16th decision at one code ends STEP with overload at code 0",
              cal_done && overload && !ref_sel && code() == 0);

        restart_logic();
        step_to_floor();
        for (int decision = 1; decision <= 15; decision++)
            decide(!(decision % 2));
        check("15 decisions from a clean one stay in STEP", !cal_done && ref_sel && code() == 0);
        decide(1'b1);
        check("the 16th decision ends STEP when it reads overload", cal_done && overload && code() == 0);

        restart_logic();
        step_to_floor();
        decide_many(1'b0, 2);
        check("clean pair at code 0 holds without overload", cal_done && !overload && code() == 0);
    endtask

    task automatic check_returns();
        int edges;
        int acquired;
        int woke_at;

        // recal from HOLD at code 0 with overload
        restart_logic();
        step_to_floor();
        decide(1'b1);
        decide(1'b1);
        pulse_recal(100_000.0);
        observe(3, edges, acquired);
        check("recal returns from HOLD at the third edge", edges == 3, $sformatf("returned after %0d edges", edges));
        check("return clears cal_done and overload, code 6, vslice, track", at_listen());
        observe(6, edges, acquired);
        check("acquire for three edges after recal", acquired == 2,
              $sformatf("acquire last high %0d edges after the return edge", acquired));

        // recal from every other state
        restart_logic();
        step_to_floor();
        pulse_recal(100_000.0);
        decide(1'b1);
        decide(1'b0);
        decide(1'b1);
        check("recal in STEP restarts at LISTEN with acquire", at_listen() && acquire);

        restart_logic();
        start_calibration();
        decide(1'b1);
        pulse_recal(1_000.0);
        decide(1'b1);
        decide(1'b0);
        decide(1'b0);
        check("recal in SETTLE restarts at LISTEN with acquire", at_listen() && acquire);

        restart_logic();
        pulse_recal(100_000.0);
        decide_many(1'b0, 3);
        check("recal in LISTEN raises acquire", at_listen() && acquire);

        // wake_clr without a match
        restart_logic();
        calibrate(1);
        pulse_wake_clr(100_000.0);
        edges_until_return(4, edges);
        check("wake_clr returns from HOLD", edges > 0 && edges <= 3 && at_listen(),
              $sformatf("returned after %0d edges, %s", edges, outputs()));
        check("acquire after a return without a match", acquire);

        // clean run
        restart_logic();
        calibrate(1);
        decide_many(1'b0, 95);
        check("95 clean decisions stay in HOLD", cal_done && code() == 5);
        decide(1'b0);
        check("96 clean decisions return to LISTEN with acquire", at_listen() && acquire);
        decide(1'b1);
        check("a return clears the tone history", !ref_sel);

        restart_logic();
        calibrate(1);
        decide_many(1'b0, 95);
        decide(1'b1);
        decide_many(1'b0, 95);
        check("a tone decision restarts the clean count", cal_done);
        decide(1'b0);
        check("clean count after a tone decision returns at 96", at_listen());

        // timeout without a match
        restart_logic();
        calibrate(1);
        decide_many(1'b1, 255);
        check("255 decisions without a match stay in HOLD", cal_done && code() == 5);
        decide(1'b1);
        check("256 decisions without a match return with acquire", at_listen() && acquire);

        // after a match only recal, wake_clr and the clean run return
        restart_logic();
        calibrate();
        send_word(WORD, '0, woke_at);
        decide_many(1'b1, 300);
        check("no timeout after a match", cal_done && wake);
        decide_many(1'b0, 96);
        check("clean run after a match returns without acquire", at_listen() && !acquire && wake);
        pulse_wake_clr(100_000.0);
        decide_many(1'b0, 3);
        check("wake_clr clears wake in LISTEN", !wake && at_listen());

        restart_logic();
        calibrate();
        send_word(WORD, '0, woke_at);
        pulse_wake_clr(100_000.0);
        edges_until_return(4, edges);
        check("wake_clr after a match clears wake and returns without acquire",
              edges > 0 && edges <= 3 && !wake && at_listen() && !acquire,
              $sformatf("returned after %0d edges, %s", edges, outputs()));
    endtask

    task automatic check_correlator();
        int woke_at;

        restart_logic();
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD, '0, woke_at);
        check("word behind the preamble wakes at its last bit's third sample", woke_at == 63,
              $sformatf("woke at sample %0d", woke_at));
        decide_many(1'b0, 20);
        check("wake held until wake_clr", wake);

        restart_logic();
        calibrate();
        send_word(WORD, '0, woke_at);
        check("word right after cal_done wakes at the 64th decision", woke_at == 64,
              $sformatf("woke at sample %0d", woke_at));

        restart_logic();
        calibrate();
        decide_many(1'b1, 10);
        send_word(WORD, '0, woke_at);
        check("word one bit later wakes at the same sample of the word", woke_at == 63,
              $sformatf("woke at sample %0d", woke_at));

        restart_logic();
        calibrate();
        decide_many(1'b1, 7);
        send_word(WORD, '0, woke_at);
        check("word one sample later wakes at the same sample of the word", woke_at == 63,
              $sformatf("woke at sample %0d", woke_at));

        restart_logic(WORD, 4'd0);
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD, first_sample_flips(), woke_at);
        check("first sample of each bit left out", woke_at == 64, $sformatf("woke at sample %0d", woke_at));

        // behind a preamble and before silence a shifted word differs from the word in one bit only
        restart_logic(WORD, 4'd2);
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD << 1, '0, woke_at);
        decide_many(1'b0, 10);
        check("word shifted early by one bit does not wake with max_errors 2", !wake);

        restart_logic(WORD, 4'd2);
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD >> 1, '0, woke_at);
        decide_many(1'b0, 10);
        check("word shifted late by one bit does not wake with max_errors 2", !wake);

        restart_logic(WORD, 4'd3);
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD >> 1, '0, woke_at);
        decide_many(1'b0, 10);
        check("word shifted late by one bit wakes with max_errors 3", wake);

        restart_logic();
        calibrate();
        decide_many(1'b1, 6);
        send_word(16'h0F53, '0, woke_at);
        decide_many(1'b0, 10);
        check("wrong word does not wake", !wake);

        restart_logic();
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD, compared_flips(3), woke_at);
        check("max_errors disagreeing samples wake", woke_at == 63, $sformatf("woke at sample %0d", woke_at));

        restart_logic();
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD, compared_flips(4), woke_at);
        decide_many(1'b0, 10);
        check("max_errors + 1 disagreeing samples do not wake", !wake);

        restart_logic(WORD, 4'd15);
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD, compared_flips(7), woke_at);
        check("max_errors 15 takes 7 disagreeing samples", woke_at == 63, $sformatf("woke at sample %0d", woke_at));

        restart_logic(WORD, 4'd15);
        calibrate();
        decide_many(1'b1, 6);
        send_word(WORD, compared_flips(8), woke_at);
        decide_many(1'b0, 10);
        check("max_errors 15 is clamped to 7", !wake);

        // words at the ends of the legal range
        restart_logic(FEWEST_ZEROS, 4'd0);
        calibrate();
        decide_many(1'b1, 6);
        send_word(FEWEST_ZEROS, '0, woke_at);
        check("word with 12 ones wakes", woke_at == 63, $sformatf("woke at sample %0d", woke_at));

        restart_logic(FEWEST_ZEROS, 4'd15);
        calibrate();
        decide_many(1'b1, 256);
        check("continuous tone does not wake the word with 12 ones", !wake && at_listen() && acquire);

        restart_logic(FEWEST_ONES, 4'd0);
        calibrate();
        decide_many(1'b1, 6);
        send_word(FEWEST_ONES, '0, woke_at);
        check("word with 4 ones wakes", woke_at == 63, $sformatf("woke at sample %0d", woke_at));

        restart_logic(FEWEST_ONES, 4'd15);
        decide(1'b1);
        decide(1'b1);
        decide_many(1'b0, 2 + 96);
        check("silence after a forced calibration does not wake the word with 4 ones",
              !wake && at_listen() && acquire);

        // the window still holds the last session's silence, which with 48 tone samples reads as the word
        wake_word = FEWEST_ZEROS;
        max_errors = 4'd3;
        calibrate();
        decide_many(1'b1, 63);
        check("no compare before 64 decisions since cal_done", !wake);

        restart_logic(16'h1FFF, 4'd15);
        calibrate();
        decide_many(1'b1, 6);
        send_word(16'h1FFF, '0, woke_at);
        check("illegal word with 13 ones never wakes", woke_at < 0);

        restart_logic(16'h0007, 4'd15);
        calibrate();
        decide_many(1'b1, 6);
        send_word(16'h0007, '0, woke_at);
        check("illegal word with 3 ones never wakes", woke_at < 0);

        restart_logic(16'h7FFF, 4'd3);
        calibrate();
        decide_many(1'b1, 256);
        check("continuous tone does not wake 0x7FFF", !wake);
    endtask

    // one microcontroller period at phases across the clock period, from a falling edge
    task automatic check_pulses();
        realtime phases[6];
        int edges;
        int acquired;
        int woke_at;

        phases = '{10_000.0, 250_000.0, 485_000.0, 700_000.0, 969_000.0, 985_000.0};
        foreach (phases[index]) begin
            restart_logic();
            calibrate(1);
            pulse_recal(phases[index]);
            observe(10, edges, acquired);
            check($sformatf("recal pulse at %0.0f us is taken once", phases[index] / 1000.0),
                  edges == 3 && acquired == 5 && at_listen(),
                  $sformatf("returned at edge %0d, acquire last high at edge %0d, %s", edges, acquired, outputs()));
        end

        foreach (phases[index]) begin
            restart_logic();
            calibrate();
            send_word(WORD, '0, woke_at);
            pulse_wake_clr(phases[index]);
            observe(10, edges, acquired);
            check($sformatf("wake_clr pulse at %0.0f us is taken", phases[index] / 1000.0),
                  edges == 3 && acquired < 0 && !wake && at_listen(),
                  $sformatf("returned at edge %0d, acquire last high at edge %0d, %s", edges, acquired, outputs()));
        end
    endtask

    task automatic reset_from(input string state);
        int woke_at;
        assert_reset();
        #1000;
        check($sformatf("reset in %s is asynchronous", state),
              at_listen() && acquire && !wake);
        release_reset();
        calibrate();
        check($sformatf("calibration after reset in %s", state), cal_done && code() == 6 && !overload);
    endtask

    task automatic check_reset_states();
        int woke_at;

        restart_logic();
        reset_from("LISTEN");

        restart_logic();
        start_calibration();
        reset_from("STEP");

        restart_logic();
        start_calibration();
        decide(1'b1);
        reset_from("SETTLE");

        restart_logic();
        calibrate();
        reset_from("HOLD");

        restart_logic();
        calibrate();
        send_word(WORD, '0, woke_at);
        check("wake before reset in HOLD", wake);
        reset_from("HOLD with wake");
    endtask

    initial begin
        check_reset();
        check_listen();
        check_steps();
        check_step_limit();
        check_returns();
        check_correlator();
        check_pulses();
        check_reset_states();
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
