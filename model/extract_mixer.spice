* bias rails
vdd vdd 0 {vdd}
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias

vcmm cmm 0 1.0

* mixers with held outputs for the conversion gain, small and large carrier
vtsp tsp cmm dc 0 sin(0 5m 40.6k)
vtsn tsn cmm dc 0 sin(0 -5m 40.6k)
xmxs vdd 0 tsp tsn hsp hsn nb pb mixer
vhsp hsp 0 {vdd-0.4}
vhsn hsn 0 {vdd-0.4}
vtlp tlp cmm dc 0 sin(0 75m 40.6k)
vtln tln cmm dc 0 sin(0 -75m 40.6k)
xmxl vdd 0 tlp tln hlp hln nb pb mixer
vhlp hlp 0 {vdd-0.4}
vhln hln 0 {vdd-0.4}

.control
set num_threads=1
option numdgt=7
op
let mixer_idle_small = i(vhsn) - i(vhsp)
let mixer_idle_large = i(vhln) - i(vhlp)
set mixer_idle_small = "$&mixer_idle_small"
set mixer_idle_large = "$&mixer_idle_large"

* mixer conversion: mean differential current over the mean square input
save hsp hsn hlp hln tsp tsn tlp tln vhsp#branch vhsn#branch vhlp#branch vhln#branch
tran 0.2u 1.5m 0.5m
let dsmall = i(vhsn) - i(vhsp)
let dlarge = i(vhln) - i(vhlp)
let vsmall = v(tsp) - v(tsn)
let vlarge = v(tlp) - v(tln)
meas tran small_i avg dsmall from=1m to=1.5m
meas tran large_i avg dlarge from=1m to=1.5m
meas tran small_v rms vsmall from=1m to=1.5m
meas tran large_v rms vlarge from=1m to=1.5m
let mixer_i_small = small_i - $mixer_idle_small
let mixer_i_large = large_i - $mixer_idle_large
echo "mixer_i_small = $&mixer_i_small"
echo "mixer_i_large = $&mixer_i_large"
echo "mixer_v_small = $&small_v"
echo "mixer_v_large = $&large_v"
.endc
.end
