supply bench: start-up from a supply ramp, then the idle current with the clock running
.include circuits/savwake.spice

* supply and bias current ramp in 100 us
* the dc value serves the operating point only, the ramp the transient
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
ibias vdd ibias dc 500n pwl(0 0 100u 500n)

* tank across the input, no signal
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k
rsrc inp inn 10meg

* clock low until 8.5 ms, then 1 kHz
* every clock edge kicks env by tens of millivolts for a few microseconds,
* so start-up is judged on the quiet stretch before the first edge.
vck ckd 0 pulse(0 {vdd} 8.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

* code 6, slice level selected
rg11 vdd g11 1k
rg10 vdd g10 1k
rg21 vdd g21 1k
rg20 vdd g20 1k
rsel 0 sel 1k
* bench levels, tracker idle
rext vdd ext 1k
rtrk 0 trk 1k
racq 0 acq 1k
vslice sld 0 0.54
vovl ovd 0 1.44
rslice sld vslice 10k
rovl ovd vovl 10k

xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake
cdout dout 0 5f

.control
set num_threads=1

* idle operating point, clock low
op
let idle_env = v(env)
let idle_vga1_gp = v(xtop.xvga1.gp)
let idle_vga1_gn = v(xtop.xvga1.gn)
let idle_vga2_gp = v(xtop.xvga2.gp)
let idle_vga2_gn = v(xtop.xvga2.gn)
let idle_lop = v(xtop.xmixer.lop)
let idle_lon = v(xtop.xmixer.lon)
let idle_hip = v(xtop.xmixer.hip)
let idle_hin = v(xtop.xmixer.hin)

* ramp with every node at 0 V
save vdd#branch env dout xtop.nb xtop.vref_bb xtop.xvga1.gp xtop.xvga1.gn xtop.xvga2.gp xtop.xvga2.gn xtop.xmixer.lop xtop.xmixer.lon xtop.xmixer.hip xtop.xmixer.hin
tran 1u 14m 0 2u uic

* start-up, from the end of the ramp to the last sample before the first
* clock edge with env or a coupled gate more than 10 mV from its idle value
let outside = abs(v(env) - op1.idle_env) gt 0.01
let outside = outside + (abs(v(xtop.xvga1.gp) - op1.idle_vga1_gp) gt 0.01)
let outside = outside + (abs(v(xtop.xvga1.gn) - op1.idle_vga1_gn) gt 0.01)
let outside = outside + (abs(v(xtop.xvga2.gp) - op1.idle_vga2_gp) gt 0.01)
let outside = outside + (abs(v(xtop.xvga2.gn) - op1.idle_vga2_gn) gt 0.01)
let outside = outside + (abs(v(xtop.xmixer.lop) - op1.idle_lop) gt 0.01)
let outside = outside + (abs(v(xtop.xmixer.lon) - op1.idle_lon) gt 0.01)
let outside = outside + (abs(v(xtop.xmixer.hip) - op1.idle_hip) gt 0.01)
let outside = outside + (abs(v(xtop.xmixer.hin) - op1.idle_hin) gt 0.01)
let last = vecmax((outside gt 0)*(time lt 8.5e-3)*time)
let reached = vecmax(time)

* a node that is still off in the last 2 ms before the clock starts, or a run
* that stops early, gives no figure
if (last lt 6.5e-3) and (reached ge 14e-3)
  let startup_ms = (last - 100e-6)*1e3
  echo "startup_ms = $&startup_ms"
else
  echo "start-up not settled: last excursion at $&last s"
end

* settled operating point after the ramp
meas tran v0 find v(env) at=13.9m
meas tran nb find v(xtop.nb) at=13.9m
meas tran vref find v(xtop.vref_bb) at=13.9m
echo "env_idle_v = $&v0"
echo "nb_v = $&nb"
echo "vref_bb_v = $&vref"

* mean current over the last 5 ms, five whole clock periods
meas tran iavg avg i(vdd) from=9m to=14m
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
