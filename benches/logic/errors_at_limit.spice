logic bench case: the default word with 3 compared samples turned to tone, max_errors 3
* expect: calibrations=1 wake=1 wake_by_ms<=96
.include case.inc
.param packet_uv=30 packet_start=6m sent=3893 flip1=31.1m flip2=35.1m flip3=39.1m
.tran 1u 100m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
