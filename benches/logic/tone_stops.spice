logic bench case: 300 uV rms tone that stops 4 ms into the calibration, then silence until the return to LISTEN
* expect: calibrations=1 overload=0 wake=0 listen_at_ms=118
.include case.inc
.param tone_uv=300 tone_start=6m tone_stop=12m
.tran 1u 120m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
