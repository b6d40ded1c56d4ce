logic bench case: 300 uV rms tone that stops 3 ms into the calibration
.param tone_uv=300 tone_start=1m tone_stop=4m
.tran 0.5u 30m 0 0.5u
.include calibration_model.inc
.end
