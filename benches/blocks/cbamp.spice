cbamp block bench: gain, band-limiting pole, current and output noise
.include circuits/bias.spice
.include circuits/lna.spice
.include circuits/vga.spice

vdd vdd 0 {vdd}

* bias rails
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias

* source: lna, its inputs driven by a floating source with the tank left out
vsig gp gn dc 0 ac 1
xlna vdd 0 gp gn inp inn nb vcm_in lna

* own supply branch for the current
vmeas vdd vddc 0
xdut vddc 0 inp inn outp outn nb cbamp

* load: vga1 at setting 3
xload vdd 0 outp outn lp ln vdd vdd nb pb vga

.control
set num_threads=1
op
let current_ua = i(vmeas)*1e6
echo "current_ua = $&current_ua"

ac dec 40 100 10meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_carrier find gain at=40.6k
meas ac gain_low find gain at=1k
meas ac pole when gain=gain_low-3 cross=1
let pole_khz = pole/1e3
let gain_db = gain_carrier
echo "gain_db = $&gain_db"
echo "pole_khz = $&pole_khz"

noise v(outp,outn) vsig dec 20 1k 10meg
setplot noise2
let noise_out_uv = onoise_total*1e6
echo "noise_out_uv = $&noise_out_uv"
.endc
.end
