logic bench case: the default word one bit late behind the preamble, 3 samples from the word at best, max_errors 2
* expect: calibrations=1 wake=0
.include case.inc
.param packet_uv=30 packet_start=6m sent=7786 max_errors=2
.tran 1u 100m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
