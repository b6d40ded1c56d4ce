logic bench case: continuous 30 uV rms interferer through one hold timeout, then a 100 uV packet, on-chip levels
* expect: wake=1 wake_by_ms<=386
.include case.inc
.param tone_uv=30 tone_start=10m tone_stop=280m packet_uv=100 packet_start=290m sent=3893 internal=1
.tran 1u 390m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope
.end
