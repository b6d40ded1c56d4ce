logic bench case: silence after a 4 ms tone forces a calibration, word 0x000F, 12 samples from silence
* expect: calibrations=1 wake=0 listen_at_ms=120
.include case.inc
.param tone_uv=30 tone_start=6m tone_stop=10m word=15
.tran 1u 125m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
