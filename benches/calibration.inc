* calibration run shared by the 30 uV and 300 uV benches
.include circuits/savwake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bias current ramp from 0 in 100 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 100u {vdd})
ibias vdd ibias dc 0 pwl(0 0 100u 500n)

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

.include benches/trim.inc

* bench levels
rext vdd ext 1k

xtop vdd 0 inp_lna inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake

