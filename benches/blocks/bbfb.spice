bbfb block bench: no-signal level, envelope step, ripple, transimpedance and pole
.param amp=53.7m
.param rsrc=700k

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias rails and vref_bb
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref vref bias

* source: vga2 output impedance at setting 3, floating carrier on a 1 V common mode
vcm cm 0 1.0
vsig sp 0 dc 0 sin(0 {amp} 40.6k)
esp ap cm sp 0 0.5
esn an cm sp 0 -0.5
rsp ap inp {rsrc}
rsn an inn {rsrc}
xmix vdd 0 inp inn outp outn nb pb mixer

* sense sources for the resistor current
vsp outp mixp 0
vsn outn mixn 0
xfb 0 mixp mixn vref ap_in an_in env bbfb
xamp vdda 0 ap_in an_in env nb pb opamp

* load: comparator idle, clk held low
vclk clkd 0 0
rclk clkd clk 1k
vslice slice 0 0.54
xload vdd 0 env slice clk dout comparator

* second mixer with its outputs held, for the differential current
rsp2 ap inp2 {rsrc}
rsn2 an inn2 {rsrc}
xmix2 vdd 0 inp2 inn2 outp2 outn2 nb pb mixer
vhp outp2 0 1.4
vhn outn2 0 1.4

* differential test current at the mixer outputs, ac only
iinj mixp mixn dc 0 ac 1n

.control
set num_threads=1
op
let v0_v = v(env)
let current_ua = (-i(vdda) + i(vsp) + i(vsn))*1e6
echo "v0_v = $&v0_v"
echo "current_ua = $&current_ua"
* hold the second mixer at the loaded output level, so both see the same drain voltage
alter vhp dc = v(mixp)
alter vhn dc = v(mixn)

ac dec 40 1 1meg
let zt = db(v(env)/1n)
meas ac zt_dc find zt at=1
let zt_pole = zt_dc - 3
meas ac pole when zt=zt_pole fall=1
let pole_hz = pole
echo "pole_hz = $&pole_hz"

* second pole, at the mixer outputs
let zmix = db((v(mixp) - v(mixn))/1n)
meas ac zmix_dc find zmix at=1
let zmix_pole = zmix_dc - 3
meas ac pole2 when zmix=zmix_pole fall=1
let pole2_hz = pole2
echo "pole2_hz = $&pole2_hz"

tran 0.2u 4m
meas tran env_late avg v(env) from=3.5m to=4m
meas tran env_min min v(env) from=3.8m to=4m
meas tran env_max max v(env) from=3.8m to=4m
meas tran ip avg i(vhp) from=3.5m to=4m
meas tran in avg i(vhn) from=3.5m to=4m
let vdiff = v(inp) - v(inn)
meas tran vin_rms rms vdiff from=3.5m to=4m
let step_mv = (env_late - op1.v0_v)*1e3
let ripple_mv = (env_max - env_min)*1e3
let didiff = (in - ip) - (op1.i(vhn) - op1.i(vhp))
let rt_mohm = (env_late - op1.v0_v)/didiff/1e6
let vin_mv = vin_rms*1e3
echo "vin_mv = $&vin_mv"
echo "step_mv = $&step_mv"
echo "ripple_mv = $&ripple_mv"
echo "rt_mohm = $&rt_mohm"
.endc
.end
