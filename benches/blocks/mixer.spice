mixer block bench: conversion gain a2, output offset and coupling corners
.param amp=10m
.param rsrc=700k

* bias rails, one unit each
ibn vdd nb 100n
xbn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp pb 0 100n
xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdd vdd 0 {vdd}

* source: vga2 output impedance at setting 3, floating carrier on a 1 V common mode
vcm cm 0 1.0
vsig sp 0 dc 0 ac 1 sin(0 {amp} 40.6k)
esp ap cm sp 0 0.5
esn an cm sp 0 -0.5
rsp ap inp {rsrc}
rsn an inn {rsrc}

xdut vdd 0 inp inn outp outn nb pb mixer

* outputs held at their idle level, so the differential current is read directly
vop hp 0 {vdd-0.4}
von hn 0 {vdd-0.4}
rhp outp hp 1
rhn outn hn 1

.control
set num_threads=1
* free outputs: offset and current
alter rhp 1e15
alter rhn 1e15
op
let offset_mv = (v(outp) - v(outn))*1e3
let current_ua = -i(vdd)*1e6 - 0.2
echo "offset_mv = $&offset_mv"
echo "current_ua = $&current_ua"

* held outputs: conversion gain from the mean differential current
alter rhp 1
alter rhn 1
op
let idle = i(von) - i(vop)
tran 0.2u 1.5m 0.5m
meas tran ip avg i(vop) from=1m to=1.5m
meas tran in avg i(von) from=1m to=1.5m
let vdiff = v(inp) - v(inn)
meas tran vin rms vdiff from=1m to=1.5m
let a2 = abs(in - ip - op2.idle)/vin^2*1e6
echo "a2_ua_per_v2 = $&a2"

* coupling high-pass corners, gate swing over input swing
ac dec 40 10 1meg
let lower = abs(v(xdut.lop) - v(xdut.lon))/abs(v(inp) - v(inn))
let upper = abs(v(xdut.hip) - v(xdut.hin))/abs(v(inp) - v(inn))
meas ac lower_top find lower at=1meg
meas ac upper_top find upper at=1meg
let lower_edge = lower_top/sqrt(2)
let upper_edge = upper_top/sqrt(2)
meas ac lower_hz when lower=lower_edge
meas ac upper_hz when upper=upper_edge
let corner_lower_khz = lower_hz/1e3
let corner_upper_khz = upper_hz/1e3
echo "corner_lower_khz = $&corner_lower_khz"
echo "corner_upper_khz = $&corner_upper_khz"
.endc
.end
