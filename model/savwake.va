`include "constants.vams"
`include "disciplines.vams"

// the lna and cbamp are weak-inversion pairs as in the thesis, section 7.1.
// a pair's differential current gm*vlin*tanh(vd/vlin), with vlin = 2 n UT, flows into
// rout and cout on each side, and its input-referred noise enters as output current.
// stage nodes are referred to ground because only differences carry the signal.

module lna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter real gain = 10 from (0:inf);
    parameter real rout = 160e3 from (0:inf);
    parameter real pole = 2e6 from (0:inf);
    parameter real rin = 5e6 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);
    parameter real n = 1.3 from (0:inf);
    parameter real vnoise = 20e-9 from [0:inf);
    parameter real vflicker = 0 from [0:inf);

    real gm, cout, vlin;

    analog begin
        gm = gain/rout;
        cout = 1/(2*`M_PI*pole*rout);
        vlin = 2*n*$vt;

        // input
        I(inp) <+ V(inp)/rin + ddt(cin*V(inp));
        I(inn) <+ V(inn)/rin + ddt(cin*V(inn));

        // pair and loads
        I(outn, outp) <+ 0.5*gm*vlin*tanh(V(inp, inn)/vlin);
        I(outp) <+ V(outp)/rout + ddt(cout*V(outp));
        I(outn) <+ V(outn)/rout + ddt(cout*V(outn));

        // noise
        I(outn, outp) <+ white_noise(pow(0.5*gm*vnoise, 2), "thermal");
        I(outn, outp) <+ flicker_noise(pow(0.5*gm*vflicker, 2), 1, "flicker");
    end
endmodule

module cbamp(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical dp, dn;

    parameter real gain = 6 from (0:inf);
    parameter real rout = 700e3 from (0:inf);
    parameter real pole = 135e3 from (0:inf);
    parameter real follower_gain = 0.8 from (0:inf);
    parameter real follower_rout = 200e3 from (0:inf);
    parameter real follower_pole = 1e6 from (0:inf);
    parameter real rin = 1e9 from (0:inf);
    parameter real cin = 0.1e-12 from [0:inf);
    parameter real n = 1.3 from (0:inf);
    parameter real vnoise = 20e-9 from [0:inf);
    parameter real vflicker = 0 from [0:inf);

    real gm, cout, follower_gm, follower_cout, vlin;

    analog begin
        gm = gain/rout;
        cout = 1/(2*`M_PI*pole*rout);
        follower_gm = follower_gain/follower_rout;
        follower_cout = 1/(2*`M_PI*follower_pole*follower_rout);
        vlin = 2*n*$vt;

        // input
        I(inp) <+ V(inp)/rin + ddt(cin*V(inp));
        I(inn) <+ V(inn)/rin + ddt(cin*V(inn));

        // pair, loads and band-limiting capacitance
        // each side is written to ground, because a branch between two internal
        // nodes loses its capacitances in ngspice's ac analysis
        I(dp) <+ -0.5*gm*vlin*tanh(V(inp, inn)/vlin) + V(dp)/rout + ddt(cout*V(dp));
        I(dn) <+ 0.5*gm*vlin*tanh(V(inp, inn)/vlin) + V(dn)/rout + ddt(cout*V(dn));

        // source followers
        I(outn, outp) <+ 0.5*follower_gm*V(dp, dn);
        I(outp) <+ V(outp)/follower_rout + ddt(follower_cout*V(outp));
        I(outn) <+ V(outn)/follower_rout + ddt(follower_cout*V(outn));

        // noise, referred to the pair, half the power on each side
        I(dp) <+ white_noise(0.5*pow(gm*vnoise, 2), "thermal_p");
        I(dn) <+ white_noise(0.5*pow(gm*vnoise, 2), "thermal_n");
        I(dp) <+ flicker_noise(0.5*pow(gm*vflicker, 2), 1, "flicker_p");
        I(dn) <+ flicker_noise(0.5*pow(gm*vflicker, 2), 1, "flicker_n");
    end
endmodule

// the branches take current from the diode loads, so each setting has its own
// output resistance while gm stays that of the tail. the loads, not the pair,
// set the large-signal range. a weak-inversion diode that carries less than the
// pair's half tail gives vexp*atanh(u/vexp) for a linear output u: the gain
// expands as the diode nears cut-off, 0.6 dB at 60 mV peak at setting 3, and the
// output then runs to a differential limit vmax of each setting. vexp is fitted
// to a transient at that working level, in the stage's own load.
// the gain bits are decoded by smooth steps at half the supply to keep the
// model continuous.
module vga(inp, inn, outp, outn, g1, g0, vdd, vss);
    inout inp, inn, outp, outn, g1, g0, vdd, vss;
    electrical inp, inn, outp, outn, g1, g0, vdd, vss;

    parameter real gain = 4.5 from (0:inf);
    parameter real rout0 = 1e6 from (0:inf);
    parameter real rout1 = 1.6e6 from (0:inf);
    parameter real rout2 = 2.5e6 from (0:inf);
    parameter real rout3 = 4e6 from (0:inf);
    parameter real vmax0 = 0.2 from (0:inf);
    parameter real vmax1 = 0.4 from (0:inf);
    parameter real vmax2 = 0.6 from (0:inf);
    parameter real vmax3 = 0.9 from (0:inf);
    parameter real vexp0 = 10 from (0:inf);
    parameter real vexp1 = 10 from (0:inf);
    parameter real vexp2 = 10 from (0:inf);
    parameter real vexp3 = 10 from (0:inf);
    parameter real pole = 100e3 from (0:inf);
    parameter real rin = 1e9 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);
    parameter real vswitch = 0.05 from (0:inf);
    parameter real vnoise = 50e-9 from [0:inf);
    parameter real vflicker = 0 from [0:inf);

    real gm, cout, b1, b0, gout, vlim, vexp;

`include "vga_law.vams"

    analog begin
        gm = gain/rout3;
        cout = 1/(2*`M_PI*pole*rout3);

        // gain bits
        b1 = 0.5*(1 + tanh((V(g1, vss) - 0.5*V(vdd, vss))/vswitch));
        b0 = 0.5*(1 + tanh((V(g0, vss) - 0.5*V(vdd, vss))/vswitch));
        gout = (1 - b1)*(1 - b0)/rout0 + (1 - b1)*b0/rout1 + b1*(1 - b0)/rout2 + b1*b0/rout3;
        vlim = (1 - b1)*(1 - b0)*vmax0 + (1 - b1)*b0*vmax1 + b1*(1 - b0)*vmax2 + b1*b0*vmax3;
        vexp = (1 - b1)*(1 - b0)*vexp0 + (1 - b1)*b0*vexp1 + b1*(1 - b0)*vexp2 + b1*b0*vexp3;

        // input
        I(inp) <+ V(inp)/rin + ddt(cin*V(inp));
        I(inn) <+ V(inn)/rin + ddt(cin*V(inn));

        // pair and diode loads
        I(outn, outp) <+ 0.5*gout*vga_law(gm*V(inp, inn)/gout, vexp, vlim);
        I(outp) <+ V(outp)*gout + ddt(cout*V(outp));
        I(outn) <+ V(outn)*gout + ddt(cout*V(outn));

        // noise
        I(outn, outp) <+ white_noise(pow(0.5*gm*vnoise, 2), "thermal");
        I(outn, outp) <+ flicker_noise(pow(0.5*gm*vflicker, 2), 1, "flicker");
    end
endmodule

// both ports carry the same input, so the differential current is
// a2*vlin^2*tanh^2(vd/vlin). it is a2 times the mean square for small inputs and
// compresses as the Gilbert-cell law of the thesis, section 7.3, does. half of it
// leaves outp and enters outn, as in a held-output measurement. the outputs sit
// at the loads' common mode, which sets the baseband's input level and with it
// the current that the op-amp must drive into its feedback resistor.
module mixer(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter real a2 = 50e-6 from (0:inf);
    parameter real vlin = 0.07 from (0:inf);
    parameter real vcm = 1.4;
    parameter real rout = 2e6 from (0:inf);
    parameter real pole = 10e3 from (0:inf);
    parameter real rin = 1e9 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);

    real cout, x;

    analog begin
        cout = 1/(4*`M_PI*pole*rout);
        x = tanh(V(inp, inn)/vlin);

        // input
        I(inp) <+ V(inp)/rin + ddt(cin*V(inp));
        I(inn) <+ V(inn)/rin + ddt(cin*V(inn));

        // square law and loads
        I(outp, outn) <+ 0.5*a2*vlin*vlin*x*x;
        I(outp) <+ (V(outp) - vcm)/rout;
        I(outn) <+ (V(outn) - vcm)/rout;
        I(outp, outn) <+ ddt(cout*V(outp, outn));
    end
endmodule

// difference amplifier, out = v0 + gain*(V(inn) - V(inp)) below the main pole.
// the op-amp is one pole with its own output limits, clipped ahead of the pole
// so that it recovers from overload without wind-up. rop is its output
// resistance above the main pole, 1/gm of the miller output stage, which holds
// env against the comparator's kickback. the open-loop output resistance below
// the pole, 13 MOhm at tt, is left out, and a0 is the gain without a load.
// cin, at each op-amp input, holds the resistors' own capacitance; in series
// with cf it is the capacitance that env shows far above the loop's bandwidth.
module baseband(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical a, b, y;

    parameter real rin = 5e6 from (0:inf);
    parameter real gain = 6 from (0:inf);
    parameter real pole = 700 from (0:inf);
    parameter real v0 = 0.55;
    parameter real vmin = 0.1;
    parameter real vmax = 1.6;
    parameter real a0 = 3000 from (0:inf);
    parameter real ugf = 50e3 from (0:inf);
    parameter real rop = 100e3 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);

    real rf, cf, tau, vmid, vhalf;

    analog begin
        rf = gain*rin;
        cf = 1/(2*`M_PI*pole*rf);
        tau = a0/(2*`M_PI*ugf);
        vmid = 0.5*(vmax + vmin);
        vhalf = 0.5*(vmax - vmin);

        // input resistors, feedback networks and the op-amp's input capacitance
        I(inp, a) <+ V(inp, a)/rin;
        I(out, a) <+ V(out, a)/rf + ddt(cf*V(out, a));
        I(inn, b) <+ V(inn, b)/rin;
        I(b, vss) <+ (V(b, vss) - v0)/rf + ddt(cf*V(b, vss));
        I(a, vss) <+ ddt(cin*V(a, vss));
        I(b, vss) <+ ddt(cin*V(b, vss));

        // op-amp
        I(y, vss) <+ V(y, vss) - (vmid + vhalf*tanh(a0*V(b, a)/vhalf)) + tau*ddt(V(y, vss));
        I(out, vss) <+ (V(out, vss) - V(y, vss))/rop;
    end
endmodule

// envelope form of the carrier band and mixer, for runs far longer than a carrier-level
// simulation allows. amp is the rms carrier across the tank; each stage passes the
// fundamental of a sine through its own large-signal law, and the mixer gives the mean of
// its square law over a carrier period. the chain's noise enters as an amplitude noise
// (the in-phase noise at the carrier) and as the noise's own power, whose square the mixer
// turns into a pedestal and its spread.
module envelope(amp, noise_amp, noise_power, g11, g10, g21, g20, vdd, vss, outp, outn);
    inout amp, noise_amp, noise_power, g11, g10, g21, g20, vdd, vss, outp, outn;
    electrical amp, noise_amp, noise_power, g11, g10, g21, g20, vdd, vss, outp, outn;

    parameter real lna_gain = 10 from (0:inf);
    parameter real lna_vlin = 0.067 from (0:inf);
    parameter real cbamp_gain = 6 from (0:inf);
    parameter real cbamp_vlin = 0.067 from (0:inf);
    parameter real vga1_gain0 = 1.5 from (0:inf);
    parameter real vga1_gain1 = 2.4 from (0:inf);
    parameter real vga1_gain2 = 3.6 from (0:inf);
    parameter real vga1_gain3 = 5.0 from (0:inf);
    parameter real vga2_gain0 = 1.5 from (0:inf);
    parameter real vga2_gain1 = 2.4 from (0:inf);
    parameter real vga2_gain2 = 3.6 from (0:inf);
    parameter real vga2_gain3 = 5.0 from (0:inf);
    parameter real vmax0 = 0.27 from (0:inf);
    parameter real vmax1 = 0.89 from (0:inf);
    parameter real vmax2 = 0.89 from (0:inf);
    parameter real vmax3 = 0.88 from (0:inf);
    parameter real vga1_vexp0 = 10 from (0:inf);
    parameter real vga1_vexp1 = 10 from (0:inf);
    parameter real vga1_vexp2 = 10 from (0:inf);
    parameter real vga1_vexp3 = 10 from (0:inf);
    parameter real vga2_vexp0 = 10 from (0:inf);
    parameter real vga2_vexp1 = 10 from (0:inf);
    parameter real vga2_vexp2 = 10 from (0:inf);
    parameter real vga2_vexp3 = 10 from (0:inf);
    parameter real vga1_load0 = 1 from (0:1];
    parameter real vga1_load1 = 1 from (0:1];
    parameter real vga1_load2 = 1 from (0:1];
    parameter real vga1_load3 = 1 from (0:1];
    parameter real vga2_load0 = 1 from (0:1];
    parameter real vga2_load1 = 1 from (0:1];
    parameter real vga2_load2 = 1 from (0:1];
    parameter real vga2_load3 = 1 from (0:1];
    parameter real a2 = 50e-6 from (0:inf);
    parameter real vlin = 0.09 from (0:inf);
    parameter real vcm = 1.4;
    parameter real rout = 2e6 from (0:inf);
    parameter real pole = 10e3 from (0:inf);
    parameter real power = 0 from [0:inf);
    parameter real vswitch = 0.05 from (0:inf);

    real b11, b10, b21, b20, gain1, gain2, limit1, limit2, vexp1, vexp2, load1, load2, cout;
    real peak, lna_out, cbamp_out, vga1_out, vga2_out, linear, compression, total, square;

    // fundamental of tanh(x sin(theta)), midpoint rule over a quarter period
    analog function real fundamental;
        input x;
        real x, sum, angle;
        integer index;
        begin
            sum = 0;
            for (index = 0; index < 16; index = index + 1) begin
                angle = (index + 0.5)*`M_PI/32;
                sum = sum + tanh(x*sin(angle))*sin(angle);
            end
            fundamental = sum/8;
        end
    endfunction

`include "vga_law.vams"

    // fundamental of a vga's output for a loaded linear output u sin(theta);
    // the law acts on the open output, which the load then divides
    analog function real vga_fundamental;
        input u, vexp, vmax, load;
        real u, vexp, vmax, load, sum, angle;
        integer index;
        begin
            sum = 0;
            for (index = 0; index < 16; index = index + 1) begin
                angle = (index + 0.5)*`M_PI/32;
                sum = sum + vga_law(u*sin(angle)/load, vexp, vmax)*sin(angle);
            end
            vga_fundamental = load*sum/8;
        end
    endfunction

    // mean of tanh^2(x sin(theta)) over a period
    analog function real mean_square;
        input x;
        real x, sum, angle;
        integer index;
        begin
            sum = 0;
            for (index = 0; index < 16; index = index + 1) begin
                angle = (index + 0.5)*`M_PI/32;
                sum = sum + pow(tanh(x*sin(angle)), 2);
            end
            mean_square = sum/16;
        end
    endfunction

    analog begin
        cout = 1/(4*`M_PI*pole*rout);

        // gain bits, as in the vga
        b11 = 0.5*(1 + tanh((V(g11, vss) - 0.5*V(vdd, vss))/vswitch));
        b10 = 0.5*(1 + tanh((V(g10, vss) - 0.5*V(vdd, vss))/vswitch));
        b21 = 0.5*(1 + tanh((V(g21, vss) - 0.5*V(vdd, vss))/vswitch));
        b20 = 0.5*(1 + tanh((V(g20, vss) - 0.5*V(vdd, vss))/vswitch));
        gain1 = (1 - b11)*(1 - b10)*vga1_gain0 + (1 - b11)*b10*vga1_gain1 + b11*(1 - b10)*vga1_gain2 + b11*b10*vga1_gain3;
        gain2 = (1 - b21)*(1 - b20)*vga2_gain0 + (1 - b21)*b20*vga2_gain1 + b21*(1 - b20)*vga2_gain2 + b21*b20*vga2_gain3;
        limit1 = (1 - b11)*(1 - b10)*vmax0 + (1 - b11)*b10*vmax1 + b11*(1 - b10)*vmax2 + b11*b10*vmax3;
        limit2 = (1 - b21)*(1 - b20)*vmax0 + (1 - b21)*b20*vmax1 + b21*(1 - b20)*vmax2 + b21*b20*vmax3;
        vexp1 = (1 - b11)*(1 - b10)*vga1_vexp0 + (1 - b11)*b10*vga1_vexp1 + b11*(1 - b10)*vga1_vexp2 + b11*b10*vga1_vexp3;
        vexp2 = (1 - b21)*(1 - b20)*vga2_vexp0 + (1 - b21)*b20*vga2_vexp1 + b21*(1 - b20)*vga2_vexp2 + b21*b20*vga2_vexp3;
        load1 = (1 - b11)*(1 - b10)*vga1_load0 + (1 - b11)*b10*vga1_load1 + b11*(1 - b10)*vga1_load2 + b11*b10*vga1_load3;
        load2 = (1 - b21)*(1 - b20)*vga2_load0 + (1 - b21)*b20*vga2_load1 + b21*(1 - b20)*vga2_load2 + b21*b20*vga2_load3;

        // carrier amplitude through the stages
        peak = sqrt(2)*(V(amp, vss) + V(noise_amp, vss));
        lna_out = lna_gain*lna_vlin*fundamental(peak/lna_vlin);
        cbamp_out = cbamp_gain*cbamp_vlin*fundamental(lna_out/cbamp_vlin);
        vga1_out = vga_fundamental(gain1*cbamp_out, vexp1, limit1, load1);
        vga2_out = vga_fundamental(gain2*vga1_out, vexp2, limit2, load2);

        // the noise's power follows the chain's large-signal gain
        linear = lna_gain*cbamp_gain*gain1*gain2;
        if (abs(peak) > 1e-12)
            compression = vga2_out/(linear*peak);
        else
            compression = 1;
        total = vga2_out*vga2_out + 2*pow(linear*compression, 2)*(power + V(noise_power, vss));

        // square law over a period; a negative power is the noise's spread below its mean
        if (total >= 0)
            square = mean_square(sqrt(total)/vlin);
        else
            square = -mean_square(sqrt(-total)/vlin);

        // square law and loads, as in the mixer
        I(outp, outn) <+ 0.5*a2*vlin*vlin*square;
        I(outp) <+ (V(outp) - vcm)/rout;
        I(outn) <+ (V(outn) - vcm)/rout;
        I(outp, outn) <+ ddt(cout*V(outp, outn));
    end
endmodule
