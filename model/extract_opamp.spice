* bias rails
vdd vdd 0 {vdd}
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias

* comparator load, clk low
vclk clkd 0 0
rclk clkd clk 1k
vslice slice 0 0.54

* opamp open loop for the output range
vcm2 cm2 0 {opamp_vcm}
vdiff oin2 cm2 0
xopr vdd 0 oin2 cm2 oout2 nb pb opamp
xcor vdd 0 oout2 slice clk doutr comparator

.control
set num_threads=1
option numdgt=7

* opamp output range, where the incremental gain falls to 20 dB. the closed
* loop needs only about that much, and at ss_cold env runs 70 mV past the
* 60 dB point on the transistors.
dc vdiff -10m 10m 10u
let slope = deriv(v(oout2))
meas dc opamp_vmin find v(oout2) when slope=10 rise=1
meas dc opamp_vmax find v(oout2) when slope=10 fall=last
echo "opamp_vmin = $&opamp_vmin"
echo "opamp_vmax = $&opamp_vmax"

.endc
.end
