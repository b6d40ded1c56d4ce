`timescale 1ns / 1ps

module savwake_correlator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        dout,
    input  logic        active,
    input  logic        wake_clr,
    input  logic [15:0] wake_word,
    input  logic [3:0]  max_errors,
    output logic        matched,
    output logic        wake
);

    localparam int BITS = 16;
    localparam int SAMPLES = 4;
    localparam logic [6:0] WINDOW = 7'(BITS * SAMPLES);
    localparam logic [3:0] ERROR_CEILING = 4'd7;

    logic [63:0] window;
    logic [63:0] next_window;
    logic [6:0]  entered;
    logic        session_matched;
    logic [4:0]  ones;
    logic [4:0]  fewer;
    logic        legal;
    logic [5:0]  limit;
    logic [5:0]  errors;
    logic        hit;

    // word rules
    always_comb begin
        ones = '0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            ones += 5'(wake_word[bit_index]);
        fewer = (ones < 5'd8) ? ones : 5'd16 - ones;
        legal = (ones >= 5'd4) && (ones <= 5'd12);

        // a legal word has at least 4 of each, so only the ceiling of 7 can bind there
        limit = 6'(max_errors);
        if (limit > 6'(ERROR_CEILING))
            limit = 6'(ERROR_CEILING);
        if (fewer == 5'd0)
            limit = '0;
        else if (limit > 6'(3 * fewer - 1))
            limit = 6'(3 * fewer - 1);
    end

    // the oldest sample sits at the top, so bit 15 of the word takes window[63:60]
    assign next_window = {window[62:0], dout};

    always_comb begin
        errors = '0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            for (int sample = 0; sample < SAMPLES - 1; sample++)
                errors += 6'(next_window[SAMPLES * bit_index + sample] ^ wake_word[bit_index]);
        hit = active && legal && entered >= WINDOW - 7'd1 && errors <= limit;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window          <= '0;
            entered         <= '0;
            session_matched <= 1'b0;
            wake            <= 1'b0;
        end else begin
            if (active) begin
                window <= next_window;
                if (entered < WINDOW)
                    entered <= entered + 7'd1;
                if (hit)
                    session_matched <= 1'b1;
            end else begin
                entered         <= '0;
                session_matched <= 1'b0;
            end

            if (wake_clr)
                wake <= 1'b0;
            else if (hit)
                wake <= 1'b1;
        end
    end

    assign matched = session_matched || hit;

endmodule
