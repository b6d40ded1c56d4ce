* comparator offset run: env from the op-amp in bbfb, reference through refmux
.option reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref vref bias

* mixer idle, its inputs at the vga2 output impedance on a 1 V common mode
vcm cm 0 1.0
rsp cm inp 700k
rsn cm inn 700k
xmix vdd 0 inp inn mixp mixn nb pb mixer

* pulls current from mixp, so env settles near the level under test
rlift mixp 0 {rlift}

xfb 0 mixp mixn vref ap_in an_in env bbfb
xamp vdd 0 ap_in an_in env nb pb opamp

* clock through 1 kOhm with 10 ns edges
vck ckd 0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

* reference ramps 0.5 mV a decision through the level under test, from 25 mV
* below env to 25 mV above it, after three decisions at the low end; the
* centre is set from the operating point
vcentre centre 0 0.6
vramp level centre pwl(0 -25m 3.2m -25m 103.2m 25m)
rlevel level vlevel 10k
vother other 0 0.3
rother other vother 10k
xdut vdd 0 env ref clk out comparator
cload out 0 5f

.control
set num_threads=1
op
let env_op = v(env)
set centre = "$&env_op"
alter vcentre dc = $centre

* the run ends at the first low decision after the ramp's start
stop when time > 3.3m when v(out) < 0.5
tran 1u 104m 0 2u

* the first decision after the operating point can be lost, so the third one
* must read high, or the run has no offset
meas tran early find v(out) at=3.2m
if early < 0.9
  echo "comparator low at the start of the ramp"
  quit 1
end

* offset: env less the reference halfway between the last high decision and
* the first low one
meas tran flip when v(out)=0.9 fall=1 td=3.2m
let edge = floor((flip - 0.5m)/1m)*1m + 0.5m
meas tran env_before find v(env) at=edge-1m-0.2u
meas tran ref_before find v(ref) at=edge-1m-0.2u
meas tran env_at find v(env) at=edge-0.2u
meas tran ref_at find v(ref) at=edge-0.2u
let offset_mv = ((env_before - ref_before) + (env_at - ref_at))/2*1e3
echo "env_level_v = $centre"
echo "offset_mv = $&offset_mv"
.endc
