// output of a vga load for a linear output u. the argument of atanh is held
// smoothly below 1 as x/r with r = (1 + x^16)^(1/16), and atanh is taken as
// half the log of (r + x) times the sum of r^k x^(15-k), which equals
// (r + x)/(r - x) without its cancellation, so the output runs on to vmax.
analog function real vga_law;
    input u, vexp, vmax;
    real u, vexp, vmax, x, r, sum, value;
    integer k;
    begin
        x = u/vexp;
        if (x < 0)
            x = -x;
        r = pow(1 + pow(x, 16), 0.0625);
        sum = 0;
        for (k = 0; k < 16; k = k + 1)
            sum = sum*x + pow(r, k);
        value = vmax*tanh(0.5*vexp*ln((r + x)*sum)/vmax);
        if (u < 0)
            vga_law = -value;
        else
            vga_law = value;
    end
endfunction
