* calibration around the receiver model: model channel, transistor comparator
* and refmux, controller in d_cosim
.include params.spice
.include channel.spice
.include sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
ibias vdd ibias 500n

* tank and tone, as in the transistor calibration benches
.include tone.inc
vtone tone 0 pwl(0 0 {tone_start} 0 {tone_start + 50u} 1 {tone_stop} 1 {tone_stop + 50u} 0)

* clock through 1 kOhm with 10 ns edges from 0.5 ms; reset released at 0.2 ms
vck ckd 0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k
vrst rst 0 pwl(0 0 0.2m 0 0.20001m {vdd})

* controller in d_cosim, outputs through kit buffers and 1 kOhm
.model controller d_cosim simulation="ivlng" sim_args=["savwake_logic.vvp"]
.include controller.inc

* reference levels from this run's no-signal envelope, held from 0.1 ms
vtrim trim 0 pwl(0 1 0.1m 1 0.11m 0)
strim env hold trim 0 trimswitch
.model trimswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
chold hold 0 1n
bslice vslice 0 v = v(hold) + 0.04
bovl vovl 0 v = v(hold) + 0.9

rext vdd ext 1k

xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake_model
cdout dout 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save env clk dout vslice vovl cal_done overload g11 g10 g21 g20
run
wrdata case.txt env clk dout vslice vovl cal_done overload g11 g10 g21 g20
.endc
