logic bench case: no tone after reset: the controller must keep listening at code 6
.param tone_uv=0 tone_start=1m tone_stop=31m
.tran 0.5u 30m 0 0.5u
.include calibration_model.inc
.end
