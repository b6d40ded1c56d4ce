logic bench case: reset for 0.1 ms in the middle of a packet at 30 uV rms
* expect: wake=0
.include case.inc
.param packet_uv=30 packet_start=6m sent=3893 rst_low=50m rst_high=50.1m
.tran 1u 100m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
