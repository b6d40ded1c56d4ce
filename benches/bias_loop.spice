bias loop bench: loop gain of the vref_bb buffer in its baseband load, double-injection probe between force and sense

vdd vdd 0 {vdd}

* bias block, buffer output and feedback gate apart
ibias vdd ibias 500n
xdut vdd 0 ibias nb pb vcm_in force sense bias

* probe: series voltage and shunt current injection
vprobe sense force dc 0 ac 0
iprobe 0 sense dc 0 ac 0

* mixer idle, its inputs at the vga2 output impedance on a 1 V common mode
vcm cm 0 1.0
rsp cm inp 700k
rsn cm inn 700k
xmix vdd 0 inp inn mixp mixn nb pb mixer

* baseband load on the sense side, as in the channel
xfb 0 mixp mixn sense ap_in an_in env bbfb
xamp vdd 0 ap_in an_in env nb pb opamp

* comparator idle, clk held low
vclk clkd 0 0
rclk clkd clk 1k
vslice sld 0 0.54
rslice sld slice 10k
xload vdd 0 env slice clk dout comparator

* 100 nA load step, drawn then returned
istep sense 0 pulse(0 100n 100u 10n 10n 200u 400u)

.control
set num_threads=1
op
let vref_bb_v = v(force)
echo "vref_bb_v = $&vref_bb_v"

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 1g

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* middlebrook combination of the two injections
let tv = -ac1.v(force)/ac1.v(sense)
* ti is the current into the buffer output over the current into the gate and load
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_dc find mag at=1
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
meas ac gain_180 find mag when phase=-180 fall=1
let ugf_hz = ugf
let gain_margin_db = -gain_180
let phase_margin_deg = 180 + phase_ugf
echo "loop_gain_db = $&loop_dc"
echo "ugf_hz = $&ugf_hz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"

* load step: dip, overshoot on the way back, and time to within 1 mV
tran 0.05u 400u
meas tran settled avg v(sense) from=250u to=299u
meas tran low min v(sense) from=100u to=300u
meas tran high max v(sense) from=100.5u to=300u
let error = v(sense) - settled
meas tran back when error=-1m rise=1 from=100.02u
let dip_mv = (settled - low)*1e3
let ring_pct = 100*(high - settled)/(settled - low)
let recovery_us = (back - 100u)*1e6
echo "dip_mv = $&dip_mv"
echo "ring_pct = $&ring_pct"
echo "recovery_us = $&recovery_us"
.endc
.end
