* bias rails, shared by every fixture
vdd vdd 0 {vdd}
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias

* lna, driven at vcm_in, outputs open
vlsig ls 0 dc 0 ac 1
elp lap vcm_in ls 0 0.5
eln lan vcm_in ls 0 -0.5
vlip lap lip 0
vlin lan lin 0
xlna vdd 0 lip lin lop lon nb vcm_in lna
ilout lon lop dc 0 ac 0

* cbamp, driven by an lna, outputs open
vcsig cs 0 dc 0 ac 1
ecp cap vcm_in cs 0 0.5
ecn can vcm_in cs 0 -0.5
xlnc vdd 0 cap can cdp cdn nb vcm_in lna
vcip cdp cip 0
vcin cdn cin 0
xcb vdd 0 cip cin cop con nb cbamp
icout con cop dc 0 ac 0
icd xcb.dn xcb.dp dc 0 ac 0

* vga, setting from vg1 and vg0, outputs open
vcmv cmv 0 1.0
vvsig vs 0 dc 0 ac 1
evp vap cmv vs 0 0.5
evn van cmv vs 0 -0.5
vvip vap vip 0
vvin van vin 0
vg1 vg1 0 {vdd}
vg0 vg0 0 {vdd}
xvga vdd 0 vip vin vop von vg1 vg0 nb pb vga
ivout von vop dc 0 ac 0

* mixer, outputs on their loads
vcmm cmm 0 1.0
vmsig ms 0 dc 0 ac 1
emp map cmm ms 0 0.5
emn man cmm ms 0 -0.5
vmip map mip 0
vmin man min 0
xmix vdd 0 mip min mop mon nb pb mixer
imout mon mop dc 0 ac 0

* baseband: idle mixer, bbfb and opamp, comparator load with clk low
xmbb vdd 0 cmm cmm bmp bmn nb pb mixer
xbbfb 0 bmp bmn vref_bb bbp bbn env bbfb
xopbb vdd 0 bbp bbn env nb pb opamp
ibbin bmn bmp dc 0 ac 0
ienv 0 env dc 0 ac 0
vclk clkd 0 0
rclk clkd clk 1k
vslice slice 0 0.54
xcbb vdd 0 env slice clk dout comparator

* opamp as a follower closed for dc only, comparator load
voin oin 0 dc 1.2 ac 0
xopa vdd 0 oin oinn oout nb pb opamp
lfb oout oinn 1e12
cfb oinn 0 1
ioout 0 oout dc 0 ac 0
xcoa vdd 0 oout slice clk douta comparator

.control
set num_threads=1
option numdgt=7
let w = 2*pi*40.6k

* operating point
op
let supply = v(vdd)
set supply = "$&supply"
let bb_v0 = v(env)
echo "bb_v0 = $&bb_v0"
let opamp_vcm = v(bbp)
echo "opamp_vcm = $&opamp_vcm"
let mixer_vcm = 0.5*(v(bmp) + v(bmn))
echo "mixer_vcm = $&mixer_vcm"
set opamp_vcm = "$&opamp_vcm"
alter voin dc = $opamp_vcm

* inputs and open-output gains at 40.6 kHz, vga at setting 3
ac lin 1 40.6k 40.6k
let y = (i(vlip) - i(vlin))/v(lip, lin)
let lna_yin_re = real(y)
let lna_yin_im = imag(y)
let lna_av = mag(v(lop, lon)/v(lip, lin))
let y = (i(vcip) - i(vcin))/v(cip, cin)
let cbamp_yin_re = real(y)
let cbamp_yin_im = imag(y)
let cbamp_av1 = mag(v(xcb.dp, xcb.dn)/v(cip, cin))
let cbamp_avf = mag(v(cop, con)/v(xcb.dp, xcb.dn))
let y = (i(vvip) - i(vvin))/v(vip, vin)
let vga_yin_re = real(y)
let vga_yin_im = imag(y)
let vga_av3 = mag(v(vop, von)/v(vip, vin))
let y = (i(vmip) - i(vmin))/v(mip, min)
let mixer_yin_re = real(y)
let mixer_yin_im = imag(y)
echo "lna_yin_re = $&lna_yin_re"
echo "lna_yin_im = $&lna_yin_im"
echo "lna_av = $&lna_av"
echo "cbamp_yin_re = $&cbamp_yin_re"
echo "cbamp_yin_im = $&cbamp_yin_im"
echo "cbamp_av1 = $&cbamp_av1"
echo "cbamp_avf = $&cbamp_avf"
echo "vga_yin_re = $&vga_yin_re"
echo "vga_yin_im = $&vga_yin_im"
echo "vga_av3 = $&vga_av3"
echo "mixer_yin_re = $&mixer_yin_re"
echo "mixer_yin_im = $&mixer_yin_im"

* output admittances at 40.6 kHz, per side
alter vlsig acmag = 0
alter vcsig acmag = 0
alter vvsig acmag = 0
alter vmsig acmag = 0
alter ilout acmag = 1
alter icout acmag = 1
alter ivout acmag = 1
ac lin 1 40.6k 40.6k
let y = 2/v(lop, lon)
let lna_yout_re = real(y)
let lna_yout_im = imag(y)
let y = 2/v(cop, con)
let cbamp_yout_re = real(y)
let cbamp_yout_im = imag(y)
let y = 2/v(vop, von)
let vga_yout3_re = real(y)
let vga_yout3_im = imag(y)
echo "lna_yout_re = $&lna_yout_re"
echo "lna_yout_im = $&lna_yout_im"
echo "cbamp_yout_re = $&cbamp_yout_re"
echo "cbamp_yout_im = $&cbamp_yout_im"
echo "vga_yout3_re = $&vga_yout3_re"
echo "vga_yout3_im = $&vga_yout3_im"
alter icout acmag = 0
alter icd acmag = 1
ac lin 1 40.6k 40.6k
let y = 2/v(xcb.dp, xcb.dn)
let cbamp_yd_re = real(y)
let cbamp_yd_im = imag(y)
echo "cbamp_yd_re = $&cbamp_yd_re"
echo "cbamp_yd_im = $&cbamp_yd_im"
alter icd acmag = 0

* vga settings 0 to 2: output admittance, then open-output gain
alter vg1 dc = 0
alter vg0 dc = 0
ac lin 1 40.6k 40.6k
let y = 2/v(vop, von)
let vga_yout0_re = real(y)
let vga_yout0_im = imag(y)
echo "vga_yout0_re = $&vga_yout0_re"
echo "vga_yout0_im = $&vga_yout0_im"
alter vg0 dc = $supply
ac lin 1 40.6k 40.6k
let y = 2/v(vop, von)
let vga_yout1_re = real(y)
let vga_yout1_im = imag(y)
echo "vga_yout1_re = $&vga_yout1_re"
echo "vga_yout1_im = $&vga_yout1_im"
alter vg1 dc = $supply
alter vg0 dc = 0
ac lin 1 40.6k 40.6k
let y = 2/v(vop, von)
let vga_yout2_re = real(y)
let vga_yout2_im = imag(y)
echo "vga_yout2_re = $&vga_yout2_re"
echo "vga_yout2_im = $&vga_yout2_im"
alter ivout acmag = 0
alter vvsig acmag = 1
ac lin 1 40.6k 40.6k
let vga_av2 = mag(v(vop, von)/v(vip, vin))
echo "vga_av2 = $&vga_av2"
alter vg1 dc = 0
alter vg0 dc = $supply
ac lin 1 40.6k 40.6k
let vga_av1 = mag(v(vop, von)/v(vip, vin))
echo "vga_av1 = $&vga_av1"
alter vg0 dc = 0
ac lin 1 40.6k 40.6k
let vga_av0 = mag(v(vop, von)/v(vip, vin))
echo "vga_av0 = $&vga_av0"
alter vg1 dc = $supply
alter vg0 dc = $supply
alter vvsig acmag = 0

* input-referred noise at a tenth of the carrier and at the carrier
alter vlsig acmag = 1
alter vcsig acmag = 1
alter vvsig acmag = 1
noise v(lop, lon) vlsig lin 2 4.06k 40.6k
setplot previous
let lna_noise_low = inoise_spectrum[0]
let lna_noise_carrier = inoise_spectrum[1]
echo "lna_noise_low = $&lna_noise_low"
echo "lna_noise_carrier = $&lna_noise_carrier"
noise v(cop, con) vcsig lin 2 4.06k 40.6k
setplot previous
let cbamp_noise_low = inoise_spectrum[0]
let cbamp_noise_carrier = inoise_spectrum[1]
echo "cbamp_noise_low = $&cbamp_noise_low"
echo "cbamp_noise_carrier = $&cbamp_noise_carrier"
noise v(vop, von) vvsig lin 2 4.06k 40.6k
setplot previous
let vga_noise_low = inoise_spectrum[0]
let vga_noise_carrier = inoise_spectrum[1]
echo "vga_noise_low = $&vga_noise_low"
echo "vga_noise_carrier = $&vga_noise_carrier"

* mixer output resistance and baseband transimpedance, from 1 Hz
alter imout acmag = 1
alter ibbin acmag = 1
ac dec 20 1 1meg
let zmix = mag(v(mop, mon))
let znode = mag(v(bmp, bmn))
let zt = mag(v(env))
meas ac mixer_z find zmix at=1
meas ac node_z find znode at=1
meas ac bb_zt find zt at=1
let node_edge = node_z/sqrt(2)
let zt_edge = bb_zt/sqrt(2)
meas ac node_pole when znode=node_edge fall=1
meas ac zt_pole when zt=zt_edge fall=1
echo "mixer_z = $&mixer_z"
echo "node_z = $&node_z"
echo "bb_zt = $&bb_zt"
echo "node_pole = $&node_pole"
echo "zt_pole = $&zt_pole"

* opamp open-loop gain, unity-gain frequency, and output resistance above the
* main pole, where the miller capacitor leaves 1/gm of the output stage
alter imout acmag = 0
alter ibbin acmag = 0
alter voin acmag = 1
ac dec 20 1 10meg
let loop = mag(v(oout)/v(oin))
meas ac opamp_a0 find loop at=1
meas ac opamp_ugf when loop=1 fall=1
echo "opamp_a0 = $&opamp_a0"
echo "opamp_ugf = $&opamp_ugf"
alter voin acmag = 0
alter ioout acmag = 1
ac lin 1 40.6k 40.6k
let opamp_rout = mag(v(oout))
echo "opamp_rout = $&opamp_rout"

* capacitance that env shows far above the loop's bandwidth, which takes the
* comparator's kickback; it holds the comparator's own input as well
alter ioout acmag = 0
alter ienv acmag = 1
ac lin 1 100meg 100meg
let bb_cenv = 1/(2*pi*100e6*mag(v(env)))
echo "bb_cenv = $&bb_cenv"

.endc
.end
