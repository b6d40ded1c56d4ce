logic bench case: 3 mV rms preamble tone from 1 ms, too large for code 0
.param tone_uv=3000 tone_start=1m tone_stop=31m
.tran 0.5u 30m 0 0.5u
.include calibration_model.inc
.end
