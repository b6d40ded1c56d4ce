logic bench case: tone whose envelope at code 6 sits on the overload level
* 44 uV rms holds env 5 mV above V0 + 0.9 V at code 6 around the model at tt
.param tone_uv=44 tone_start=1m tone_stop=31m
.tran 0.5u 30m 0 0.5u
.include calibration_model.inc
.end
