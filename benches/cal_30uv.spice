calibration bench: 30 uV rms preamble tone that starts 0.8 ms after reset
.param tone_uv=30 tone_start=4m
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/savwake_logic.vvp"]
.include benches/calibration.inc

* chain noise, seeded noise sequences at the IC input, at the specification's
* 32 nV/rtHz: d_cosim runs once a deck, so no .noise can come first
.param noise_nv=32
.include benches/noise_source.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save env clk dout inp inn mean vslice vovl cal_done overload g11 g10 g21 g20
tran 0.5u 32m 0 0.5u uic
meas tran silent_mean_v find v(mean) at=3.9m
echo "noise_nv = 32"
let tank = v(inp) - v(inn)
meas tran tank_rms rms tank from=5m to=9m
let tank_uv = tank_rms*1e6
echo "tank_uv = $&tank_uv"
wrdata cal.txt env clk dout vslice vovl cal_done overload g11 g10 g21 g20
.endc
.end
