lna block bench: gain, output pole, input-referred noise, tail headroom and input common mode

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

.control
set num_threads=1
op
let current_ua = -i(vdd)*1e6
let tail_vds = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = (tail_vds - tail_vdsat)*1e3
let incm_error_mv = (v(inp) - v(vcm_in))*1e3
let out_cm_v = (v(outp) + v(outn))/2
let out_offset_mv = (v(outp) - v(outn))*1e3
echo "current_ua = $&current_ua"
echo "tail_margin_mv = $&tail_margin_mv"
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
let scale_in = 1e9/10^(ac1.carrier_db/20)
let noise_nv = onoise_spectrum*scale_in
echo "noise_nv = $&noise_nv"

* five largest contributors, input-referred
set sources = ( onoise.m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xmt.msky130_fd_pr__nfet_01v8 onoise_r.xdut.xrlp.x0.rbody onoise_r.xdut.xrln.x0.rbody onoise_r.xdut.xrbp.x0.rbody onoise_r.xdut.xrbn.x0.rbody onoise.m.xbias.xmn.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xmcm.msky130_fd_pr__nfet_01v8_lvt onoise.m.xbias.xmcmp.msky130_fd_pr__pfet_01v8 onoise_r.xbias.xrcm.x0.rbody )
set labels = ( xdut.xm1a xdut.xm1b xdut.xm2a xdut.xm2b xdut.xmt xdut.xrlp xdut.xrln xdut.xrbp xdut.xrbn xbias.xmn xbias.xmcm xbias.xmcmp xbias.xrcm )
let count = 13
let share = vector(count)*0
let k = 0
foreach source $sources
  let share[k] = $source*scale_in
  let k = k + 1
end
let rank = 1
while rank <= 5
  let best = -1
  let pick = 0
  let k = 0
  while k < count
    if share[k] > best
      let best = share[k]
      let pick = k + 1
    end
    let k = k + 1
  end
  set tag = "$&rank"
  echo "noise_top{$tag}_nv = $&best"
  echo "noise_top{$tag} device $labels[$&pick]"
  let share[pick - 1] = -2
  let rank = rank + 1
end
.endc
.end
