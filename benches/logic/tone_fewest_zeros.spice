logic bench case: continuous 30 uV rms tone, word 0x0FFF, 12 samples from the tone
* expect: calibrations=1 code=6 wake=0
.include case.inc
.param tone_uv=30 tone_start=6m tone_stop=1 word=4095
.tran 1u 100m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
