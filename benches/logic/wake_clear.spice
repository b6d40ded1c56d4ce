logic bench case: one-period wake_clr pulse after a packet at 30 uV rms
* expect: calibrations=1 wake=1 wake_end=0 listen_at_ms=103.3
.include case.inc
.param packet_uv=30 packet_start=6m sent=3893 clear_at=100.2m
.tran 1u 105m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
