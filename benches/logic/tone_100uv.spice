logic bench case: 100 uV rms preamble tone, above the overload level at code 4
* expect: calibrations=1 code=3 overload=0 settle_ms<=16 window=1 wake=0
* at a fixed code 4 the transistors' envelope stands 61 mV above the overload level at tt
.include case.inc
.param tone_uv=100 tone_start=6m tone_stop=1
.tran 1u 36m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
