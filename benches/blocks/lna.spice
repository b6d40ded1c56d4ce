lna block bench: gain, output pole, input-referred noise, tail headroom and input common mode
.include circuits/bias.spice
.include circuits/cbamp.spice

* bias block and cbamp on their own supply, so current_ua holds the lna alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 500n
xbias vddb 0 ibias nb pb vcm_in vref_bb vref_bb bias

* transducer and tank across the input pins
* rtank and rsrc are noiseless, so noise_nv excludes the tank thermal noise
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k noisy=0

* floating drive from inn to inp, to keep the input common mode at vcm_in
vsig sa inn dc 0 ac 1
rsrc sa inp 10meg noisy=0

xdut vdd 0 inp inn outp outn nb vcm_in lna

* load: cbamp
xload vddb 0 outp outn cbp cbn nb cbamp

* replica of the tail, set to its gate and drain voltages after the operating point
* An extracted lna has no device named xmt, so the tail's saturation voltage is read here.
vrepg repg 0 0
vrepd repd 0 0
xrep repd repg 0 0 sky130_fd_pr__nfet_01v8 w=55 nf=55 l=8 ad=8.7 as=8.7 pd=77.4 ps=77.4

.control
set num_threads=1
op
let current_ua = -i(vdd)*1e6
let tail_vds = v(xdut.tail)
let tail_gate = v(nb)
set tail_vds = "$&tail_vds"
set tail_gate = "$&tail_gate"
let incm_error_mv = (v(inp) - v(vcm_in))*1e3
let out_cm_v = (v(outp) + v(outn))/2
let out_offset_mv = (v(outp) - v(outn))*1e3
echo "current_ua = $&current_ua"
echo "incm_error_mv = $&incm_error_mv"
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"
echo "vcm_in_v = $&v(vcm_in)"

ac dec 50 1k 100meg
let gain = db(v(outp, outn)/v(inp, inn))
meas ac carrier_db find gain at=40.6k
let gain_db = carrier_db
let gain_edge = carrier_db - 3
meas ac edge_hz when gain=gain_edge fall=1
let pole_khz = edge_hz/1e3
echo "gain_db = $&gain_db"
echo "pole_khz = $&pole_khz"

noise v(outp, outn) vsig lin 1 40.6k 40.6k 1
setplot noise1
set filetype=ascii
let scale_in = 1e9/10^(ac1.carrier_db/20)
let noise_nv = onoise_spectrum*scale_in
echo "noise_nv = $&noise_nv"

* spot noise of every device, for measure.noise_rank
let input_nv = noise_nv
write noise_spot.raw

* tail saturation margin, from the replica at the tail's own bias
alter vrepg dc = $tail_gate
alter vrepd dc = $tail_vds
op
let tail_margin_mv = ($tail_vds - @m.xrep.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
