logic bench case: tone whose envelope at code 6 sits on the overload level
* 42 uV rms holds env about 5 mV above the silent mean plus 0.9 V at code 6 around the model at tt
* expect: calibrations=1 code=5..6 overload=0 settle_ms<=16 wake=0
.include case.inc
.param tone_uv=42 tone_start=6m tone_stop=1
.tran 1u 36m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
