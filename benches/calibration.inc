* calibration run shared by the 30 uV and 300 uV benches
.include circuits/savwake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramps from 0 V in 100 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 100u {vdd})
ibias vdd ibias 500n

* tank and tone; tank_uv reports the level reached
.include benches/tone.inc
vtone tone 0 pwl(0 0 {tone_start} 0 {tone_start + 1u} 1)

* clock through 1 kOhm with 10 ns edges from 3.5 ms; reset released at 3.2 ms,
* once the channel has started
vck ckd 0 pulse(0 {vdd} 3.5m 10n 10n 0.5m 1m)
rck ckd clk 1k
vrst rst 0 pwl(0 0 3.2m 0 3.20001m {vdd})

* controller in d_cosim, outputs through kit buffers and 1 kOhm
.include benches/controller.inc

* reference levels from this run's no-signal envelope: the switch is closed
* through start-up and opens at 3 ms, before the first clock edge, so hold keeps v0
vtrim trim 0 pwl(0 1 3m 1 3.01m 0)
strim env hold trim 0 trimswitch
.model trimswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
chold hold 0 1n
bslice vslice 0 v = v(hold) + 0.04
bovl vovl 0 v = v(hold) + 0.9

xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout savwake

