sardac block bench: linearity, env kick, settling from the taps and charge per conversion
.param vlo_int=0.62
.param vhi_int=1.38

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias rails and vref_bb
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias

* env from the baseband: idle mixer, bbfb and op-amp, main comparator idle
vcmm cmm 0 1.0
xmbb vdd 0 cmm cmm bmp bmn nb pb mixer
xbbfb 0 bmp bmn vref_bb bbp bbn env bbfb
xopbb vdd 0 bbp bbn env nb pb opamp
vclk clkd 0 0
rclk clkd clk 1k
vslice slice 0 0.54
xcomp vdd 0 env slice clk dout comparator
cdout dout 0 5f

* lo and hi behind the source resistance of the levels divider's taps,
* altered to the pins through 10 kOhm for the last run
vlo lod 0 {vlo_int}
rlo lod lo 1meg
vhi hid 0 {vhi_int}
rhi hid hi 4.3meg

* sample, trial bits and sar_clk through 1 kOhm with 10 ns edges:
* a sample and a decision at code 0, the msb trial, codes 0 to 31 every 15 us,
* then a second sample and a conversion that finds code 0
vsample sampled 0 pwl(
+ 0 0 20.000u 0 20.010u {vdd} 50.518u {vdd} 50.528u 0 590.000u 0
+ 590.010u {vdd} 620.518u {vdd} 620.528u 0
+ )
vb4 b4d 0 pwl(
+ 0 0 81.035u 0 81.045u {vdd} 96.035u {vdd} 96.045u 0 336.035u 0
+ 336.045u {vdd} 576.035u {vdd} 576.045u 0 620.518u 0 620.528u {vdd} 651.035u {vdd}
+ 651.045u 0
+ )
vb3 b3d 0 pwl(
+ 0 0 216.035u 0 216.045u {vdd} 336.035u {vdd} 336.045u 0 456.035u 0
+ 456.045u {vdd} 576.035u {vdd} 576.045u 0 651.035u 0 651.045u {vdd} 681.553u {vdd}
+ 681.563u 0
+ )
vb2 b2d 0 pwl(
+ 0 0 156.035u 0 156.045u {vdd} 216.035u {vdd} 216.045u 0 276.035u 0
+ 276.045u {vdd} 336.035u {vdd} 336.045u 0 396.035u 0 396.045u {vdd} 456.035u {vdd}
+ 456.045u 0 516.035u 0 516.045u {vdd} 576.035u {vdd} 576.045u 0 681.553u 0
+ 681.563u {vdd} 712.070u {vdd} 712.080u 0
+ )
vb1 b1d 0 pwl(
+ 0 0 126.035u 0 126.045u {vdd} 156.035u {vdd} 156.045u 0 186.035u 0
+ 186.045u {vdd} 216.035u {vdd} 216.045u 0 246.035u 0 246.045u {vdd} 276.035u {vdd}
+ 276.045u 0 306.035u 0 306.045u {vdd} 336.035u {vdd} 336.045u 0 366.035u 0
+ 366.045u {vdd} 396.035u {vdd} 396.045u 0 426.035u 0 426.045u {vdd} 456.035u {vdd}
+ 456.045u 0 486.035u 0 486.045u {vdd} 516.035u {vdd} 516.045u 0 546.035u 0
+ 546.045u {vdd} 576.035u {vdd} 576.045u 0 712.070u 0 712.080u {vdd} 742.588u {vdd}
+ 742.598u 0
+ )
vb0 b0d 0 pwl(
+ 0 0 111.035u 0 111.045u {vdd} 126.035u {vdd} 126.045u 0 141.035u 0
+ 141.045u {vdd} 156.035u {vdd} 156.045u 0 171.035u 0 171.045u {vdd} 186.035u {vdd}
+ 186.045u 0 201.035u 0 201.045u {vdd} 216.035u {vdd} 216.045u 0 231.035u 0
+ 231.045u {vdd} 246.035u {vdd} 246.045u 0 261.035u 0 261.045u {vdd} 276.035u {vdd}
+ 276.045u 0 291.035u 0 291.045u {vdd} 306.035u {vdd} 306.045u 0 321.035u 0
+ 321.045u {vdd} 336.035u {vdd} 336.045u 0 351.035u 0 351.045u {vdd} 366.035u {vdd}
+ 366.045u 0 381.035u 0 381.045u {vdd} 396.035u {vdd} 396.045u 0 411.035u 0
+ 411.045u {vdd} 426.035u {vdd} 426.045u 0 441.035u 0 441.045u {vdd} 456.035u {vdd}
+ 456.045u 0 471.035u 0 471.045u {vdd} 486.035u {vdd} 486.045u 0 501.035u 0
+ 501.045u {vdd} 516.035u {vdd} 516.045u 0 531.035u 0 531.045u {vdd} 546.035u {vdd}
+ 546.045u 0 561.035u 0 561.045u {vdd} 576.035u {vdd} 576.045u 0 742.588u 0
+ 742.598u {vdd} 773.105u {vdd} 773.115u 0
+ )
vsarclk sarclkd 0 pwl(
+ 0 0 65.776u 0 65.786u {vdd} 81.035u {vdd} 81.045u 0 635.776u 0
+ 635.786u {vdd} 651.035u {vdd} 651.045u 0 666.294u 0 666.304u {vdd} 681.553u {vdd}
+ 681.563u 0 696.812u 0 696.822u {vdd} 712.070u {vdd} 712.080u 0 727.329u 0
+ 727.339u {vdd} 742.588u {vdd} 742.598u 0 757.847u 0 757.857u {vdd} 773.105u {vdd}
+ 773.115u 0
+ )
rsample sampled sample 1k
rb4 b4d b4 1k
rb3 b3d b3 1k
rb2 b2d b2 1k
rb1 b1d b1 1k
rb0 b0d b0 1k
rsarclk sarclkd sar_clk 1k

* dac and sarcomp on their own supply source for the charge
xdut vdda 0 env lo hi sample b4 b3 b2 b1 b0 top ref sardac
xsarcomp vdda 0 ref top sar_clk sar_dout comparator
csar_dout sar_dout 0 5f

* a second dac on the same bits, lo and hi from the pins through 10 kOhm
vep epd 0 0.55
rep epd envp 10k
vlop lopd 0 0.59
rlop lopd lop 10k
vhip hipd 0 1.49
rhip hipd hip 10k
xpin vdd 0 envp lop hip sample b4 b3 b2 b1 b0 topp refp sardac
xsarcomp_pin vdd 0 refp topp sar_clk outp comparator
coutp outp 0 5f

.control
set num_threads=1
save v(env) v(top) v(lo) v(ref) v(topp) v(lop) v(refp) v(outp) i(vdda)
tran 0.1u 790u 0 1u
let t_fall = 50.517578e-6
let t_msb = 81.035156e-6
let t_sweep = 96.035156e-6
let t_conv = 620.517578e-6
let period = 30.517578e-6

* trial levels less env, read at the end of each code, from the taps and the pins
let top_lo = v(top) - v(ref)
let pin_top_lo = v(topp) - v(refp)
let trial = vector(32)
let pin_trial = vector(32)
let k = 0
while k < 32
  let t_read = t_sweep + 15e-6*k + 14.5e-6
  meas tran level find top_lo at=$&t_read
  meas tran pin_level find pin_top_lo at=$&t_read
  let trial[k] = level
  let pin_trial[k] = pin_level
  let k = k + 1
end
let lsb = (trial[31] - trial[0])/31
let pin_lsb = (pin_trial[31] - pin_trial[0])/31
let dnl = 0
let inl = 0
let pin_dnl = 0
let pin_inl = 0
let k = 0
while k < 32
  if k < 31
    let dnl = max(dnl, abs((trial[k+1] - trial[k])/lsb - 1))
    let pin_dnl = max(pin_dnl, abs((pin_trial[k+1] - pin_trial[k])/pin_lsb - 1))
  end
  let inl = max(inl, abs((trial[k] - trial[0])/lsb - k))
  let pin_inl = max(pin_inl, abs((pin_trial[k] - pin_trial[0])/pin_lsb - k))
  let k = k + 1
end
let gain = lsb*32/0.76
let lsb_mv = lsb*1e3
let dac_dnl_lsb = max(dnl, pin_dnl)
let dac_inl_lsb = max(inl, pin_inl)
echo "dac_lsb_mv = $&lsb_mv"
echo "dac_gain = $&gain"
echo "dac_dnl_int_lsb = $&dnl"
echo "dac_inl_int_lsb = $&inl"
echo "dac_dnl_pin_lsb = $&pin_dnl"
echo "dac_inl_pin_lsb = $&pin_inl"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_inl_lsb = $&dac_inl_lsb"

* env departure at the next clk edge
meas tran env_before find v(env) at=19u
let t_kick = t_fall + 450e-6
meas tran env_after find v(env) at=$&t_kick
let env_kick_mv = abs(env_after - env_before)*1e3
echo "env_kick_mv = $&env_kick_mv"

* last time top lies 0.1 LSB off its final level after the msb step
let t_end = t_msb + 14.9e-6
meas tran top_final find v(top) at=$&t_end
let top_error = abs(v(top) - top_final) - 0.1*lsb
meas tran t_settle when top_error=0 cross=last from=$&t_msb to=$&t_end
let top_settle_us = (t_settle - t_msb)*1e6
echo "top_settle_us = $&top_settle_us"

* charge from vdd over the second conversion, sample to the last decision
let t_start = t_conv - period - 1e-6
let t_stop = t_conv + 5*period + 1e-6
meas tran q_conv integ i(vdda) from=$&t_start to=$&t_stop
meas tran i_idle avg i(vdda) from=580u to=588u
let sar_charge_pc = -q_conv*1e12
let sar_current_na = (-q_conv*1e3 - i_idle*(1e-3 - (t_stop - t_start)))*1e9
echo "sar_charge_pc = $&sar_charge_pc"
echo "sar_current_na = $&sar_current_na"

.endc
.end
