`include "constants.vams"
`include "disciplines.vams"

// a gaussian sample every step, joined by straight lines. each sample is a hash of
// its index and of the seed input, so the sequence sets no breakpoints; trrandom's
// breakpoints cut ngspice's time step tenfold at every sample.

module noise_sequence(out, seed);
    inout out, seed;
    electrical out, seed;

    parameter real step = 1e-6 from (0:inf);

    integer index, key;
    real fraction, first, second;

    // integer mixing, wrapping at 32 bits
    analog function real uniform;
        input key;
        integer key, bits;
        begin
            bits = key;
            bits = bits ^ ((bits >> 16) & 65535);
            bits = bits*73244475;
            bits = bits ^ ((bits >> 16) & 65535);
            bits = bits*73244475;
            bits = bits ^ ((bits >> 16) & 65535);
            uniform = ((bits & 16777215) + 0.5)/16777216.0;
        end
    endfunction

    // box-muller
    analog function real gaussian;
        input key;
        integer key;
        begin
            gaussian = sqrt(-2*ln(uniform(2*key)))*cos(2*`M_PI*uniform(2*key + 1));
        end
    endfunction

    analog begin
        index = floor($abstime/step);
        fraction = $abstime/step - index;
        key = index + 1000003*floor(V(seed)*1e6);
        first = gaussian(key);
        second = gaussian(key + 1);
        V(out) <+ first + (second - first)*fraction;
    end
endmodule
