logic bench case: 300 uV rms preamble tone from 1 ms
.param tone_uv=300 tone_start=1m tone_stop=31m
.tran 0.5u 30m 0 0.5u
.include calibration_model.inc
.end
