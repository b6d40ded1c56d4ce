* case around the model's envelope form, logic in d_cosim; the including deck sets the
* parameters below that it needs and its own .tran line
.include params.spice
.include envelope_params.spice
.include envelope.spice
.option method=gear

vdd vdd 0 {vdd}
ibias vdd ibias 500n

* carrier across the tank, rms: a tone from tone_start to tone_stop, and up to two
* packets, each 24 ms of preamble and then the 16-bit word at 4 ms a bit, most
* significant bit first; a flip inverts packet 1 for 0.6 ms, about one decision; the
* 1e-6 keeps a bit from rounding down where pow gives a power of two a little high
.param tone_uv=0 tone_start=1 tone_stop=1
.param packet_uv=0 packet_start=1 sent=0
.param packet2_uv=0 packet2_start=1 sent2=0
.param flip1=1 flip2=1 flip3=1 flip4=1
bbit1 bit1 0 v = (time >= {packet_start})*(time < {packet_start + 24m})
+ + (time >= {packet_start + 24m})*(time < {packet_start + 88m})
+ *(floor({sent}/pow(2, 15 - floor((time - {packet_start} - 24m)/4m)) + 1e-6)
+ - 2*floor({sent}/pow(2, 16 - floor((time - {packet_start} - 24m)/4m)) + 1e-6))
bflip flip 0 v = (time >= {flip1})*(time < {flip1 + 0.6m}) + (time >= {flip2})*(time < {flip2 + 0.6m})
+ + (time >= {flip3})*(time < {flip3 + 0.6m}) + (time >= {flip4})*(time < {flip4 + 0.6m})
bbit2 bit2 0 v = (time >= {packet2_start})*(time < {packet2_start + 24m})
+ + (time >= {packet2_start + 24m})*(time < {packet2_start + 88m})
+ *(floor({sent2}/pow(2, 15 - floor((time - {packet2_start} - 24m)/4m)) + 1e-6)
+ - 2*floor({sent2}/pow(2, 16 - floor((time - {packet2_start} - 24m)/4m)) + 1e-6))
bamp amp 0 v = {tone_uv*1e-6}*(time >= {tone_start})*(time < {tone_stop})
+ + {packet_uv*1e-6}*(v(bit1) + v(flip) - 2*v(bit1)*v(flip))
+ + {packet2_uv*1e-6}*v(bit2)

* chain noise at the model's input, an estimate sized from .noise of the carrier form at
* tt: the in-phase noise at the carrier as noise on amp, and the noise's own power, each
* a gaussian sequence every 50 us, flat within 0.1 dB to the 0.7 kHz envelope pole
nsequence_amp namp seed_amp noise_sequence
nsequence_power npower seed_power noise_sequence
.model noise_sequence noise_sequence step=50u
vseed_amp seed_amp 0 0
vseed_power seed_power 0 0
eamp noise_amp 0 namp 0 {sqrt(noise_density/100u)}
epower noise_power 0 npower 0 {sqrt(noise_spread/100u)}

* clock through 1 kOhm with 10 ns edges from 3.5 ms; reset released at 3.2 ms, after the
* trim, and asserted again from rst_low to rst_high where a case asks
.param rst_low=1 rst_high=2
vck ckd 0 pulse(0 {vdd} 3.5m 10n 10n 0.5m 1m)
rck ckd clk 1k
vrst rst 0 pwl(0 0 3.2m 0 3.20001m {vdd} {rst_low} {vdd} {rst_low + 10n} 0 {rst_high} 0 {rst_high + 10n} {vdd})

* microcontroller: one-period pulses of 30.5 us on recal and wake_clr, the word and max_errors
.param recal_at=1 clear_at=1 word=3893 max_errors=3
vrecal recald 0 pwl(0 0 {recal_at} 0 {recal_at + 10n} {vdd} {recal_at + 30.5u} {vdd} {recal_at + 30.51u} 0)
rrecal recald recal 1k
vclear cleard 0 pwl(0 0 {clear_at} 0 {clear_at + 10n} {vdd} {clear_at + 30.5u} {vdd} {clear_at + 30.51u} 0)
rclear cleard wclr 1k
.func wordbit(k) {vdd*(floor(word/pow(2, k) + 1e-6) - 2*floor(word/pow(2, k + 1) + 1e-6))}
.func errorbit(k) {vdd*(floor(max_errors/pow(2, k) + 1e-6) - 2*floor(max_errors/pow(2, k + 1) + 1e-6))}
vw15 w15 0 {wordbit(15)}
vw14 w14 0 {wordbit(14)}
vw13 w13 0 {wordbit(13)}
vw12 w12 0 {wordbit(12)}
vw11 w11 0 {wordbit(11)}
vw10 w10 0 {wordbit(10)}
vw9 w9 0 {wordbit(9)}
vw8 w8 0 {wordbit(8)}
vw7 w7 0 {wordbit(7)}
vw6 w6 0 {wordbit(6)}
vw5 w5 0 {wordbit(5)}
vw4 w4 0 {wordbit(4)}
vw3 w3 0 {wordbit(3)}
vw2 w2 0 {wordbit(2)}
vw1 w1 0 {wordbit(1)}
vw0 w0 0 {wordbit(0)}
vm3 m3 0 {errorbit(3)}
vm2 m2 0 {errorbit(2)}
vm1 m1 0 {errorbit(1)}
vm0 m0 0 {errorbit(0)}

* logic in d_cosim; its outputs reach the model through 1 kOhm with 10 ns edges
* sar_clk and sar_dout are tied low at the bridge and the SAR outputs left on their own
* digital nets, because no case measures the SAR; resistors on new nodes changed the
* transient's steps enough to move the on_overload case by one code
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
abridge [clk rst dout recal wclr w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 m3 m2 m1 m0
+ 0 0]
+ [dclk drst ddout drecal dwclr dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ dm3 dm2 dm1 dm0 dsclk dsdout] tologic
.model logic d_cosim simulation="ivlng" sim_args=["savwake_logic.vvp"]
alogic [dclk drst ddout drecal dwclr dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ dm3 dm2 dm1 dm0 dsclk dsdout] [dg11 dg10 dg21 dg20 dsel ddone dover dtrk dacq dwake
+ dsclkg dsample dbits4 dbits3 dbits2 dbits1 dbits0 dvalid dcode4 dcode3 dcode2 dcode1 dcode0] logic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
adac [dg11 dg10 dg21 dg20 dsel ddone dover dtrk dacq dwake]
+ [ag11 ag10 ag21 ag20 asel cal_done overload atrk aacq wake] fromlogic
rg11 ag11 g11 1k
rg10 ag10 g10 1k
rg21 ag21 g21 1k
rg20 ag20 g20 1k
rsel asel sel 1k
rtrk atrk trk 1k
racq aacq acq 1k

* bench levels from the noisy silent mean, or the levels block where internal is 1
.param internal=0
.include trim.inc
vext extd 0 {vdd*(1 - internal)}
rext extd ext 1k
cdout dout 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let noise_seeds = sgauss(vector(2))
let seed_amp = noise_seeds[0]
let seed_power = noise_seeds[1]
alter vseed_amp dc = seed_amp
alter vseed_power dc = seed_power
save env clk dout vslice vovl cal_done overload wake g11 g10 g21 g20 acq trk amp
run
wrdata case.txt env clk dout vslice vovl cal_done overload wake g11 g10 g21 g20 acq amp
.endc
