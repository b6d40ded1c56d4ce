noise bench: input-referred chain noise and the noise reaching the mixer
.include circuits/savwake.spice

vdd vdd 0 {vdd}
ibias vdd ibias 500n

* transducer and tank; the tank resistance and the bench source are noiseless
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k noisy=0
vsrc src mid dc 0 ac 1
rsrc src inp 10meg noisy=0

* chain noise in transient at the density found below, then a large tone
* that drives env to its upper limit
.param noise_nv=32
.include benches/noise_source.inc
bsig mid inn v = v(amp)*v(step)*sin(2*pi*40.6k*time)
vamp amp 0 0
vstep step 0 pwl(0 0 12m 0 12.001m 1)

* code 6 and quiet controls, through 1 kOhm
vhi hi 0 {vdd}
rg11 hi g11 1k
rg10 hi g10 1k
rg21 hi g21 1k
rg20 hi g20 1k
vlo lo 0 0
rsel lo sel 1k
* bench levels selected; the levels block acquires the noisy silent
* envelope until 3 ms, then tracks it slowly
rext hi ext 1k
rtrk hi trk 1k
vacq acqd 0 pwl(0 {vdd} 3m {vdd} 3.001m 0)
racq acqd acq 1k
rclk lo clk 1k
vslice sld 0 0.54
vovl ovd 0 1.44
rslice sld vslice 10k
rovl ovd vovl 10k

xtop vdd 0 inp_lna inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake
cdout dout 0 5f

.control
set num_threads=1
set filetype=ascii

* carrier gain, tank voltage to mixer input
ac lin 1 40.6k 40.6k
let gain = abs((v(xtop.vga2p) - v(xtop.vga2n))/(v(inp) - v(inn)))
let carrier_gain = gain
let transfer = abs(v(inp) - v(inn))
echo "carrier_gain_vv = $&carrier_gain"

* spot noise at the carrier, each source kept for the ranking
noise v(xtop.vga2p, xtop.vga2n) vsrc lin 1 40.6k 40.6k 1
let input_nv = onoise_spectrum/ac1.carrier_gain*1e9
echo "input_nv = $&input_nv"
write noise_spot.raw

* noise at the mixer input, 1 kHz to 10 MHz, against the 30 uV signal there
noise v(xtop.vga2p, xtop.vga2n) vsrc dec 20 1k 10meg
wrdata noise_density.txt noise2.onoise_spectrum noise2.inoise_spectrum

let mixer_noise_uv = onoise_total*1e6
let mixer_signal_uv = 30*ac1.carrier_gain
let mixer_noise_ratio = mixer_noise_uv/mixer_signal_uv
echo "mixer_noise_uv = $&mixer_noise_uv"
echo "mixer_signal_uv = $&mixer_signal_uv"
echo "mixer_noise_ratio = $&mixer_noise_ratio"
let second = 300e-6*sqrt(2)/ac1.transfer
set second = "$&second"

* silent envelope with the chain's noise: pedestal over the noiseless
* operating point, and the spread against the on-chip slice level and the
* bench's 40 mV
op
let v0 = v(env)
echo "v0_v = $&v0"
set v0 = "$&v0"
let noise_gain = noise1.input_nv*1e-9/sqrt(2e-6)
alter enoise gain = noise_gain
alter vamp dc = $second
save env xtop.vslice_int
tran 0.5u 15m 0 0.5u
meas tran silent_mean avg v(env) from=3m to=12m
meas tran silent_rms rms v(env) from=3m to=12m
meas tran slice_int find v(xtop.vslice_int) at=12m
meas tran top avg v(env) from=14m to=15m
let pedestal_mv = (silent_mean - $v0)*1e3
let silent_sigma_mv = sqrt(silent_rms*silent_rms - silent_mean*silent_mean)*1e3
let slice_sigmas = (slice_int - silent_mean)*1e3/silent_sigma_mv
let bench_slice_sigmas = 40/silent_sigma_mv
let env_top_v = top
let ovl_headroom_mv = (top - silent_mean - 0.9 - 0.02)*1e3
echo "pedestal_mv = $&pedestal_mv"
echo "silent_sigma_mv = $&silent_sigma_mv"
echo "slice_sigmas = $&slice_sigmas"
echo "bench_slice_sigmas = $&bench_slice_sigmas"
echo "env_top_v = $&env_top_v"
echo "ovl_headroom_mv = $&ovl_headroom_mv"
.endc
.end
