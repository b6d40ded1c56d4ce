* bias rails
vdd vdd 0 {vdd}
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias
vhi hi 0 {vdd}
vlo lo 0 0

* drive: 0.5 mV peak out to 0.55 ms, then the working level, 60 mV peak out.
* the working level is the carrier at the mixer of a 30 uV tone at code 6,
* where the diode loads already expand the gain by about 0.6 dB.
vstep step 0 pwl(0 0 0.55m 0 0.56m 1)
vcmv cmv 0 1.0
bsp sp cmv v = 0.5*(0.5m + 59.5m*v(step))*sin(2*pi*40.6k*time)
bsn sn cmv v = -0.5*(0.5m + 59.5m*v(step))*sin(2*pi*40.6k*time)

* each setting as vga1, loaded by a vga input, and as vga2, loaded by the mixer.
* inputs scaled by the nominal loaded gains 1.0, 1.7, 2.7 and 4.5.
ea0p a0p cmv sp cmv 1
ea0n a0n cmv sn cmv 1
ea1p a1p cmv sp cmv 0.588
ea1n a1n cmv sn cmv 0.588
ea2p a2p cmv sp cmv 0.370
ea2n a2n cmv sn cmv 0.370
ea3p a3p cmv sp cmv 0.222
ea3n a3n cmv sn cmv 0.222

xf0 vdd 0 a0p a0n f0p f0n lo lo nb pb vga
xf1 vdd 0 a1p a1n f1p f1n lo hi nb pb vga
xf2 vdd 0 a2p a2n f2p f2n hi lo nb pb vga
xf3 vdd 0 a3p a3n f3p f3n hi hi nb pb vga
xfl0 vdd 0 f0p f0n fl0p fl0n lo lo nb pb vga
xfl1 vdd 0 f1p f1n fl1p fl1n lo lo nb pb vga
xfl2 vdd 0 f2p f2n fl2p fl2n lo lo nb pb vga
xfl3 vdd 0 f3p f3n fl3p fl3n lo lo nb pb vga

xs0 vdd 0 a0p a0n s0p s0n lo lo nb pb vga
xs1 vdd 0 a1p a1n s1p s1n lo hi nb pb vga
xs2 vdd 0 a2p a2n s2p s2n hi lo nb pb vga
xs3 vdd 0 a3p a3n s3p s3n hi hi nb pb vga
xsl0 vdd 0 s0p s0n sl0p sl0n nb pb mixer
xsl1 vdd 0 s1p s1n sl1p sl1n nb pb mixer
xsl2 vdd 0 s2p s2n sl2p sl2n nb pb mixer
xsl3 vdd 0 s3p s3n sl3p sl3n nb pb mixer

.control
set num_threads=1
option numdgt=7
tran 0.5u 1.05m 0 0.5u

* fundamental over ten periods at the end of each level
let wt = 2*pi*40.6k*time
foreach stage f s
  foreach setting 0 1 2 3
    let d = v({$stage}{$setting}p) - v({$stage}{$setting}n)
    let ds = d*sin(wt)
    let dc = d*cos(wt)
    meas tran qs integ ds from=0.3037m to=0.55m
    meas tran qc integ dc from=0.3037m to=0.55m
    meas tran ws integ ds from=0.8037m to=1.05m
    meas tran wc integ dc from=0.8037m to=1.05m
    let small = sqrt(qs*qs + qc*qc)/0.123153m
    let work = sqrt(ws*ws + wc*wc)/0.123153m
    echo "vga_{$stage}_small{$setting} = $&small"
    echo "vga_{$stage}_work{$setting} = $&work"
  end
end
.endc
.end
