`timescale 1ns / 1ps

module savwake_sar_tb;

    localparam realtime HALF_PERIOD = 500_000.0;
    localparam realtime SAR_PERIOD = 1.0e9 / 32768.0;
    localparam realtime LATENCY_LIMIT = 305_000.0;
    localparam realtime COMPARATOR_DELAY = 1000.0;
    localparam realtime TOLERANCE = 0.01;
    localparam int SWEEP = 250;
    localparam int PHASE_BINS = 100;
    localparam int TRIALS = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        dout = 1'b0;
    logic        recal = 1'b0;
    logic        wake_clr = 1'b0;
    logic [15:0] wake_word = 16'h0F35;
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

    // 32.768 kHz is no multiple of 1 kHz, so the falling edge of clk moves by 0.768 of a sar_clk
    // period against sar_clk from one conversion to the next, through 125 phases
    initial begin
        #(0.37 * SAR_PERIOD);
        forever #(SAR_PERIOD / 2.0) sar_clk = ~sar_clk;
    end

    // dac and comparator, env in LSB above the slice level
    real env = 0.0;
    real held = 0.0;

    always @(sar_sample or env)
        if (sar_sample)
            held = env;

    always @(posedge sar_clk_gated)
        sar_dout <= #(COMPARATOR_DELAY) (held > real'(sar_bits));

    task automatic check(input string name, input logic condition, input string detail);
        if (condition === 1'b1) begin
            passed++;
            $display("pass  %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    // edges of the sar_clk domain
    realtime clk_fell = 0.0;
    realtime sar_fell = 0.0;
    realtime valid_rose = 0.0;
    realtime sample_rose = 0.0;
    realtime gated_rose = -1.0;
    realtime gated_fell = -1.0;
    realtime shortest_high = 1.0e9;
    realtime shortest_low = 1.0e9;
    realtime shortest_sample = 1.0e9;
    realtime longest_sample = 0.0;
    int      pulses = 0;
    int      stray_pulses = 0;
    int      wrong_pulse_counts = 0;
    int      stray_bits = 0;
    int      stray_valid_drops = 0;
    int      stray_code_changes = 0;
    int      unknown = 0;
    logic    monitoring = 1'b0;
    logic    phase_seen [PHASE_BINS];

    always @(negedge sar_clk)
        sar_fell = $realtime;

    always @(negedge clk) begin
        clk_fell = $realtime;
        if (monitoring)
            phase_seen[int'($floor((clk_fell - sar_fell) / SAR_PERIOD * PHASE_BINS)) % PHASE_BINS] = 1'b1;
    end

    always @(posedge sar_sample) begin
        sample_rose = $realtime;
        pulses = 0;
    end

    always @(negedge sar_sample)
        if (monitoring) begin
            if ($realtime - sample_rose < shortest_sample)
                shortest_sample = $realtime - sample_rose;
            if ($realtime - sample_rose > longest_sample)
                longest_sample = $realtime - sample_rose;
        end

    always @(posedge sar_valid) begin
        valid_rose = $realtime;
        if (monitoring && pulses != TRIALS)
            wrong_pulse_counts++;
    end

    // the comparator may be clocked only while a trial bit is on the dac
    always @(posedge sar_clk_gated) begin
        if (gated_fell >= 0.0 && $realtime - gated_fell < shortest_low)
            shortest_low = $realtime - gated_fell;
        gated_rose = $realtime;
        pulses++;
        if (sar_sample !== 1'b0 || sar_valid !== 1'b0 || sar_bits == 5'd0)
            stray_pulses++;
    end

    always @(negedge sar_clk_gated) begin
        gated_fell = $realtime;
        if ($realtime - gated_rose < shortest_high)
            shortest_high = $realtime - gated_rose;
    end

    // the dac is switched only in the trials
    always @(posedge sar_clk)
        if ((sar_sample || sar_valid || !rst_n) && sar_bits !== 5'd0)
            stray_bits++;

    // sar_valid and sar_code hold until the next conversion starts
    always @(negedge sar_valid)
        if (monitoring)
            #1 if (sar_sample !== 1'b1)
                stray_valid_drops++;

    always @(sar_code)
        if (monitoring)
            #1 if ($realtime - valid_rose > 1.5)
                stray_code_changes++;

    always @(negedge sar_clk)
        #1 if ((^{sar_clk_gated, sar_sample, sar_bits, sar_valid, sar_code}) === 1'bx && dut.sar.sar_reset_n === 1'b1)
            unknown++;

    // env is set half a clk period ahead of the falling edge that starts the conversion
    task automatic convert(input real level, output logic [4:0] result, output realtime latency);
        realtime started;
        @(posedge clk);
        env = level;
        @(negedge clk);
        started = $realtime;
        @(posedge clk);
        result = sar_code;
        latency = (sar_valid === 1'b1 && valid_rose > started) ? valid_rose - started : HALF_PERIOD;
    endtask

    logic [4:0] result;
    logic [4:0] results [3];
    realtime    latency;
    realtime    worst = 0.0;
    int         wrong = 0;
    int         late = 0;
    int         missed = 0;
    int         seed = 11;
    real        level;
    int         expected;
    int         pulses_at_reset;

    initial begin
        foreach (phase_seen[bin])
            phase_seen[bin] = 1'b0;

        #1 rst_n = 1'b0;
        #(2.2 * HALF_PERIOD) rst_n = 1'b1;
        repeat (4) @(negedge clk);
        monitoring = 1'b1;

        // every code at the middle of its step and 0.1 LSB inside each edge
        for (int code = 0; code < 32; code++) begin
            foreach (results[point]) begin
                convert(code + 0.1 + 0.4 * point, results[point], latency);
                if (latency > worst)
                    worst = latency;
            end
            check($sformatf("code %0d", code),
                  results[0] == code && results[1] == code && results[2] == code,
                  $sformatf("env %0d.1, %0d.5 and %0d.9 LSB give %0d, %0d and %0d", code, code, code,
                            results[0], results[1], results[2]));
        end

        // latency with the phase of sar_clk swept against clk
        for (int conversion = 0; conversion < SWEEP; conversion++) begin
            expected = $unsigned($random(seed)) % 32;
            level = expected + 0.05 + 0.009 * ($unsigned($random(seed)) % 101);
            convert(level, result, latency);
            if (result != expected)
                wrong++;
            if (latency > LATENCY_LIMIT)
                late++;
            if (latency > worst)
                worst = latency;
        end
        foreach (phase_seen[bin])
            if (!phase_seen[bin])
                missed++;
        check("codes over the phase sweep", wrong == 0, $sformatf("%0d of %0d conversions wrong", wrong, SWEEP));
        check("phase sweep", missed == 0,
              $sformatf("%0d of %0d phase bins of a sar_clk period not reached", missed, PHASE_BINS));
        check("sar_valid latency", late == 0 && worst <= LATENCY_LIMIT,
              $sformatf("worst %.1f us (%.2f sar_clk periods) over %0d conversions, %0d late", worst / 1000.0,
                        worst / SAR_PERIOD, SWEEP + 96, late));
        check("sar_sample width", longest_sample - shortest_sample < TOLERANCE &&
              shortest_sample > SAR_PERIOD - TOLERANCE && longest_sample < SAR_PERIOD + TOLERANCE,
              $sformatf("%.3f to %.3f ns", shortest_sample, longest_sample));

        // reset in the trial of bit 2, inside the comparator's clock pulse
        @(negedge clk);
        env = 21.5;
        repeat (3) @(posedge sar_clk_gated);
        #(3 * COMPARATOR_DELAY);
        monitoring = 1'b0;
        rst_n = 1'b0;
        #1;
        check("reset in a conversion",
              sar_bits === 5'd0 && sar_sample === 1'b0 && sar_valid === 1'b0 && sar_code === 5'd0,
              $sformatf("bits %b, sample %b, valid %b, code %0d just after reset", sar_bits, sar_sample,
                        sar_valid, sar_code));
        @(negedge sar_clk);
        #1;
        pulses_at_reset = pulses;
        #(4 * HALF_PERIOD);
        check("gate during reset", sar_clk_gated === 1'b0 && pulses == pulses_at_reset,
              $sformatf("%0d pulses after the first falling edge", pulses - pulses_at_reset));
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        monitoring = 1'b1;
        wrong = 0;
        late = 0;
        for (int conversion = 0; conversion < 4; conversion++) begin
            convert(4.5 + 7.0 * conversion, result, latency);
            if (result != 4 + 7 * conversion)
                wrong++;
            if (latency > LATENCY_LIMIT)
                late++;
        end
        check("conversions after reset", wrong == 0 && late == 0,
              $sformatf("%0d of 4 wrong, %0d late", wrong, late));

        // comparator clock
        check("gated clock only in the trials", stray_pulses == 0 && wrong_pulse_counts == 0,
              $sformatf("%0d pulses outside a trial, %0d conversions without five pulses", stray_pulses,
                        wrong_pulse_counts));
        check("gated clock pulse widths",
              shortest_high >= SAR_PERIOD / 2.0 - TOLERANCE && shortest_low >= SAR_PERIOD / 2.0 - TOLERANCE,
              $sformatf("shortest high %.3f ns, shortest low %.3f ns", shortest_high, shortest_low));
        check("dac bits outside the trials", stray_bits == 0, $sformatf("%0d sar_clk edges", stray_bits));
        check("sar_valid and sar_code held", stray_valid_drops == 0 && stray_code_changes == 0,
              $sformatf("%0d drops of sar_valid and %0d changes of sar_code outside a conversion end",
                        stray_valid_drops, stray_code_changes));
        check("no unknown output", unknown == 0, $sformatf("%0d sar_clk edges", unknown));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
