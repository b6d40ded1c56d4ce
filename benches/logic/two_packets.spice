logic bench case: a packet at 300 uV rms, wake_clr, then a packet at 30 uV rms that calibrates afresh
* expect: calibrations=2 code=1 code2=6 wake_end=1
.include case.inc
.param packet_uv=300 packet_start=6m sent=3893 clear_at=100.2m packet2_uv=30 packet2_start=110m sent2=3893
.tran 1u 205m 0 50u
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins
.end
