logic bench case: packet at 300 uV rms
* expect: calibrations=1 code=1 wake=1 wake_by_ms<=96
.include case.inc
.param packet_uv=300 packet_start=6m sent=3893
.tran 1u 100m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
