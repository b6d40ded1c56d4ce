* bias rails
vdd vdd 0 {vdd}
ibias vdd ibias 500n
xbias vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias
vhi hi 0 {vdd}
vlo lo 0 0

* vga at each setting, driven far past its range, outputs open
* at 0.4 V peak every setting sits on its limit: setting 0, the last to
* reach it, rises 3% from 0.2 V to 0.4 V peak at tt.
vcmv cmv 0 1.0
vsp sp cmv dc 0 sin(0 0.4 40.6k)
vsn sn cmv dc 0 sin(0 -0.4 40.6k)
xv0 vdd 0 sp sn o0p o0n lo lo nb pb vga
xv1 vdd 0 sp sn o1p o1n lo hi nb pb vga
xv2 vdd 0 sp sn o2p o2n hi lo nb pb vga
xv3 vdd 0 sp sn o3p o3n hi hi nb pb vga

.control
set num_threads=1
option numdgt=7

* output limit: half the peak-to-peak differential output
tran 0.5u 2m 0 0.5u
let d0 = v(o0p) - v(o0n)
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let d3 = v(o3p) - v(o3n)
meas tran top0 max d0 from=1.5m to=2m
meas tran bot0 min d0 from=1.5m to=2m
meas tran top1 max d1 from=1.5m to=2m
meas tran bot1 min d1 from=1.5m to=2m
meas tran top2 max d2 from=1.5m to=2m
meas tran bot2 min d2 from=1.5m to=2m
meas tran top3 max d3 from=1.5m to=2m
meas tran bot3 min d3 from=1.5m to=2m
let vga_vmax0 = 0.5*(top0 - bot0)
let vga_vmax1 = 0.5*(top1 - bot1)
let vga_vmax2 = 0.5*(top2 - bot2)
let vga_vmax3 = 0.5*(top3 - bot3)
echo "vga_vmax0 = $&vga_vmax0"
echo "vga_vmax1 = $&vga_vmax1"
echo "vga_vmax2 = $&vga_vmax2"
echo "vga_vmax3 = $&vga_vmax3"
.endc
.end
