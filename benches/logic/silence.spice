logic bench case: silence after reset
* expect: calibrations=0 wake=0
.include case.inc
.param tone_uv=0
.tran 1u 30m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
