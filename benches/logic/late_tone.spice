logic bench case: 300 uV rms tone that starts 10 ms after reset
.param tone_uv=300 tone_start=10.2m tone_stop=35m
.tran 0.5u 34m 0 0.5u
.include calibration_model.inc
.end
