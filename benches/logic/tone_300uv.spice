logic bench case: 300 uV rms preamble tone
* expect: calibrations=1 code=1 overload=0 settle_ms<=16 window=1 wake=0
* on the transistors at tt the tone overloads code 2 and settles at code 1 (cal_300uv)
.include case.inc
.param tone_uv=300 tone_start=6m tone_stop=1
.tran 1u 36m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
