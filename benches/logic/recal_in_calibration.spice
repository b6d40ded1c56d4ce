logic bench case: recal during the calibration of a 300 uV rms tone
* expect: calibrations=1 code=1 overload=0 listen_at_ms=15.3 wake=0
.include case.inc
.param tone_uv=300 tone_start=6m tone_stop=1 recal_at=12.2m
.tran 1u 60m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
