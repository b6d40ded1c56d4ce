* 8-bit pattern at 30 uV rms and code 6, levels trimmed from the noisy silent envelope
* the including deck sets pstart, the time of the first bit
.include circuits/savwake.spice

vdd vdd 0 {vdd}
ibias vdd ibias 500n

* transducer and tank, driven by a floating source behind 10 MOhm
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k noisy=0
vac src mid dc 0 ac 1
bsig mid inn v = v(amp)*v(mod)*sin(2*pi*40.6k*time)
rsrc src inp 10meg noisy=0

* carrier amplitude, set once the tank's transfer is known
vamp amp 0 0

* pattern 01011100 at 250 bps from pstart
vmod mod 0 pwl(0 0 {pstart + 4m} 0 {pstart + 4.001m} 1 {pstart + 8m} 1 {pstart + 8.001m} 0
+ {pstart + 12m} 0 {pstart + 12.001m} 1 {pstart + 24m} 1 {pstart + 24.001m} 0)

* clock through 1 kOhm with 10 ns edges, rising 0.5 ms after each whole millisecond
vck ckd 0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

* code 6, slice level selected
vhi hi 0 {vdd}
rg11 hi g11 1k
rg10 hi g10 1k
rg21 hi g21 1k
rg20 hi g20 1k
vlo lo 0 0
rsel lo sel 1k
* bench levels, tracker idle
rext hi ext 1k
rtrk lo trk 1k
racq lo acq 1k

.include benches/trim.inc

xtop vdd 0 inp_lna inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake
cdout dout 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* carrier gain from the tank, and the source amplitude for 30 uV rms across it
ac lin 1 40.6k 40.6k
let transfer = abs(v(inp) - v(inn))
let gain = abs(v(xtop.vga2p) - v(xtop.vga2n))/transfer
let peak = 30e-6*sqrt(2)/transfer

* input-referred chain noise at the carrier, tank resistance left out
noise v(xtop.vga2p, xtop.vga2n) vac lin 1 40.6k 40.6k 1
let noise_nv = onoise_spectrum/ac1.gain*1e9
echo "noise_nv = $&noise_nv"
let noise_gain = noise_nv*1e-9/sqrt(2e-6)
alter enoise gain = noise_gain
setplot ac1
alter vamp dc = peak

save env dout clk inp inn vslice mean
tran 0.5u 37m 0 0.5u
meas tran silent_mean_v find v(mean) at=3.5m
let tank = v(inp) - v(inn)
meas tran tank_rms rms tank from=26m to=28m
let tank_uv = tank_rms*1e6
echo "tank_uv = $&tank_uv"
wrdata ook.txt env dout clk vslice
.endc
