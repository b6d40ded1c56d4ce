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

* tone for the pedestal estimate: a first level with the noise's mean square at
* the mixer input, then a large one that drives env to its upper limit
bsig mid inn v = (v(amp1)*(1 - v(step)) + v(amp2)*v(step))*sin(2*pi*40.6k*time)
vamp1 amp1 0 0
vamp2 amp2 0 0
vstep step 0 pwl(0 0 6m 0 6.001m 1)

* code 6 and quiet controls, through 1 kOhm
vhi hi 0 {vdd}
rg11 hi g11 1k
rg10 hi g10 1k
rg21 hi g21 1k
rg20 hi g20 1k
vlo lo 0 0
rsel lo sel 1k
rclk lo clk 1k
vslice vslice 0 0.54
vovl vovl 0 1.44

xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout savwake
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
let first = mixer_noise_uv*1e-6/ac1.carrier_gain*sqrt(2)/ac1.transfer
let second = 300e-6*sqrt(2)/ac1.transfer
set first = "$&first"
set second = "$&second"

* ngspice devices are silent in transient, so the square law's pedestal is
* estimated with a tone of the same mean square at the mixer input
op
let v0 = v(env)
echo "v0_v = $&v0"
set v0 = "$&v0"
alter vamp1 dc = $first
alter vamp2 dc = $second
save env
tran 0.5u 9m 0 0.5u
meas tran level avg v(env) from=4m to=6m
meas tran top avg v(env) from=8m to=9m
let pedestal_mv = (level - $v0)*1e3
let env_top_v = top
let ovl_headroom_mv = (top - $v0 - pedestal_mv*1e-3 - 0.9 - 0.02)*1e3
echo "pedestal_mv = $&pedestal_mv"
echo "env_top_v = $&env_top_v"
echo "ovl_headroom_mv = $&ovl_headroom_mv"
.endc
.end
