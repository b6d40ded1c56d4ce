levels block bench: acquisition, slow track, tone step, hold drift, level spacing and current
.param mean={0.31*vdd}

* the kit's junction leakage, not the simulator's 1 pS across every junction, must set the hold drift
.option gmin=1e-15

* bias rails, one unit each
ibn vdd nb 100n
xbn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp pb 0 100n
xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* envelope behind 10 kOhm: silent mean (0.31 of vdd, as V0), a 30 mV step while acquiring,
* 0.3 V for 20 ms and a 1.1 V tone for 2 ms while tracking, then a 90 ms packet during the hold
venv envd 0 pwl(0 {mean} 0.2m {mean} 0.201m {mean+0.03}
+ 25.25m {mean+0.03} 25.251m {mean+0.33} 45.25m {mean+0.33} 45.251m {mean+0.03}
+ 50.25m {mean+0.03} 50.251m {mean+1.13} 52.25m {mean+1.13} 52.251m {mean+0.03}
+ 100m {mean+0.03} 100.001m {mean+1.13} 190m {mean+1.13} 190.001m {mean+0.03})
renv envd env 10k

* controls through 1 kOhm with 10 ns edges: acquire until 5.25 ms, track until 52.25 ms
vacq acqd 0 pwl(0 {vdd} 5.25m {vdd} 5.25001m 0)
racq acqd acquire 1k
vtrk trkd 0 pwl(0 {vdd} 52.25m {vdd} 52.25001m 0)
rtrk trkd track 1k

* comparator clock from 2.5 ms, after the acquisition step has settled
vck ckd 0 pulse(0 {vdd} 2.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

xdut vdda 0 env clk acquire track nb pb vslice_int vovl_int levels

* the comparator on env, its reference taken from the internal levels at the slice level
vext extd 0 0
rext extd ext 1k
vsel seld 0 0
rsel seld sel 1k
vslice vslice 0 0.59
vovl vovl 0 1.49
xmux vdd 0 vslice vovl vslice_int vovl_int ext sel ref refmux
xcomp vdd 0 env ref clk dout comparator
cdout dout 0 5f

* op-amp in open loop for its upper output limit, loaded by a comparator
vcm cm 0 1.2
vdiff inp cm 0
xamp vdd 0 inp cm out nb pb opamp
vclk2 clk2 0 0
xload vdd 0 out ref2 clk2 dout2 comparator
vref2 ref2 0 0.54

.control
set num_threads=1
save v(out) v(env) v(vslice_int) v(vovl_int) i(vdda) v(xdut.hold)

* upper limit: the highest output at which the incremental gain is still 60 dB
dc vdiff -0.4m 0.4m 4u
let slope = deriv(v(out))
meas dc out_max find v(out) when slope=1000 fall=last
echo "opamp_max_v = $&out_max"

tran 10u 423m 0 20u

* acquisition, read on the hold capacitor like the track and hold figures below:
* time to 63% of the 30 mV step, before the clock starts
meas tran acq_start avg v(xdut.hold) from=0.1m to=0.19m
meas tran acq_end avg v(xdut.hold) from=2.3m to=2.45m
let acq_mark = acq_start + 0.632*(acq_end - acq_start)
meas tran acq_cross when v(xdut.hold)=$&acq_mark td=0.2m rise=1
let acquire_tau_ms = (acq_cross - 0.2m)*1e3
echo "acquire_tau_ms = $&acquire_tau_ms"

* levels at the end of acquisition, clock running, between its edges
meas tran lv_env avg v(env) from=4.55m to=4.95m
meas tran lv_slice avg v(vslice_int) from=4.55m to=4.95m
meas tran lv_ovl avg v(vovl_int) from=4.55m to=4.95m
let slice_offset_mv = (lv_slice - lv_env)*1e3
let ovl_gap_mv = (lv_ovl - lv_slice)*1e3
let ovl_top_mv = (dc1.out_max - lv_ovl)*1e3
echo "env_mean_v = $&lv_env"
echo "vslice_int_v = $&lv_slice"
echo "vovl_int_v = $&lv_ovl"
echo "slice_offset_mv = $&slice_offset_mv"
echo "ovl_gap_mv = $&ovl_gap_mv"
echo "ovl_top_mv = $&ovl_top_mv"

* silent track: drift over 19 transfers
meas tran tk_a avg v(xdut.hold) from=5.55m to=5.95m
meas tran tk_b avg v(xdut.hold) from=24.55m to=24.95m
let silent_rate = (tk_b - tk_a)/19
let track_drift_mv_per_s = silent_rate*1e6
echo "track_drift_mv_per_s = $&track_drift_mv_per_s"

* slow track: 20 transfers with env 0.3 V above its mean
meas tran tk_env0 avg v(env) from=24.55m to=24.95m
meas tran tk_env1 avg v(env) from=44.55m to=44.95m
meas tran tk_c avg v(xdut.hold) from=44.55m to=44.95m
let tk_move = (tk_c - tk_b) - 20*silent_rate
let track_tau_s = (tk_env1 - tk_env0)*20e-3/tk_move
echo "track_tau_s = $&track_tau_s"

* 2 ms of a 1.1 V tone while tracking
meas tran tn_a avg v(xdut.hold) from=49.55m to=49.95m
meas tran tn_b avg v(xdut.hold) from=52.55m to=52.95m
let tone_shift_mv = (tn_b - tn_a)*1e3
echo "tone_shift_mv = $&tone_shift_mv"

* hold over 370 ms, a packet included
meas tran hd_end avg v(xdut.hold) from=422.55m to=422.95m
let hold_drift_mv = (hd_end - tn_b)*1e3
echo "hold_drift_mv = $&hold_drift_mv"

* current while tracking, clock running
meas tran iavg avg i(vdda) from=5.5m to=24.5m
let current_ua = -iavg*1e6
echo "current_ua = $&current_ua"
.endc
.end
