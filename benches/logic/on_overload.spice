logic bench case: tone whose envelope at code 6 sits on the overload level
.param tone_uv=36 tone_start=1m tone_stop=31m
.tran 0.5u 30m 0 0.5u
.include calibration_model.inc
.end
