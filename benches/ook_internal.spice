ook bench with the on-chip levels: 8-bit pattern at 30 uV rms from a supply ramp, with the chain's noise
.include circuits/savwake.spice
.param noise_nv=32

* supply and bias current ramp from 0 in 100 us
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
ibias vdd ibias dc 500n pwl(0 0 100u 500n)

* transducer and tank, driven by a floating source behind 10 MOhm
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k noisy=0
vac src mid dc 0 ac 1
bsig mid inn v = v(amp)*v(mod)*sin(2*pi*40.6k*time)
rsrc src inp 10meg noisy=0
.include benches/noise_source.inc
vamp amp 0 0

* pattern 01011100 at 250 bps from 6 ms
vmod mod 0 pwl(0 0 10m 0 10.001m 1 14m 1 14.001m 0 18m 0 18.001m 1 30m 1 30.001m 0)

* clock through 1 kOhm with 10 ns edges from 0.5 ms
vck ckd 0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

* code 6, slice level selected, internal levels
* acquire stands for the logic's: high through reset, which is released 2 ms
* after the ramp, and for 2.5 ms after release; track stays high
vhi hi 0 dc {vdd} pwl(0 0 100u {vdd})
rg11 hi g11 1k
rg10 hi g10 1k
rg21 hi g21 1k
rg20 hi g20 1k
vlo lo 0 0
rsel lo sel 1k
rext lo ext 1k
rtrk hi trk 1k
vacq acqd 0 dc {vdd} pwl(0 0 100u {vdd} 4.5m {vdd} 4.50001m 0)
racq acqd acq 1k

* bench pins of the levels, unused with ext low
vslice sld 0 0.54
vovl ovd 0 1.44
rslice sld vslice 10k
rovl ovd vovl 10k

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

save env dout clk inp inn xtop.vslice_int xtop.vovl_int
tran 0.5u 39m 0 0.5u uic

* levels against the silent envelope before the pattern
meas tran silent_mean avg v(env) from=6.5m to=9.5m
meas tran slice_int find v(xtop.vslice_int) at=9.5m
meas tran ovl_int find v(xtop.vovl_int) at=9.5m
let slice_offset_mv = (slice_int - silent_mean)*1e3
let ovl_gap_mv = (ovl_int - slice_int)*1e3
echo "slice_offset_mv = $&slice_offset_mv"
echo "ovl_gap_mv = $&ovl_gap_mv"
let tank = v(inp) - v(inn)
meas tran tank_rms rms tank from=28m to=30m
let tank_uv = tank_rms*1e6
echo "tank_uv = $&tank_uv"
wrdata ook.txt env dout clk xtop.vslice_int
.endc
.end
