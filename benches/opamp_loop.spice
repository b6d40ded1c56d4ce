opamp loop bench: loop gain of the baseband op-amp in bbfb, double-injection probe at its output

vdd vdd 0 {vdd}

* bias rails and vref_bb
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref vref bias

* mixer idle, its inputs at the vga2 output impedance on a 1 V common mode
vcm cm 0 1.0
rsp cm inp 700k
rsn cm inn 700k
xmix vdd 0 inp inn mixp mixn nb pb mixer

xfb 0 mixp mixn vref ap_in an_in env bbfb
xamp vdd 0 ap_in an_in out nb pb opamp

* probe: series voltage and shunt current injection
vprobe env out dc 0 ac 0
iprobe 0 env dc 0 ac 0

* load: comparator idle, clk held low
vclk clkd 0 0
rclk clkd clk 1k
vslice sld 0 0.54
rslice sld slice 10k
xload vdd 0 env slice clk dout comparator

.control
set num_threads=1
op

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 1g

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* middlebrook combination of the two injections
let tv = -ac1.v(out)/ac1.v(env)
* ti is the current into the op-amp output over the current into the network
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
.endc
.end
