bias block bench: rails, common-mode levels, mirror units and reference load regulation

vdd vdd 0 {vdd}
ibias vdd ibias 500n
xdut vdd 0 ibias nb pb vcm_in vref_bb vref_bb bias

* mirror check, one unit on each rail into a fixed drain voltage
xun dn nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn dn 0 0.9
xup dp pb vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdds vdds 0 {vdd}
vdp dp 0 0.9

* bbfb stand-in, a current drawn from or returned to vref_bb
iload vref_bb 0 dc 0

.control
set num_threads=1
op
let nb_v = v(nb)
let pb_v = v(pb)
let vcm_in_v = v(vcm_in)
let vref_bb_v = v(vref_bb)
let current_ua = -i(vdd)*1e6
let unit_n_na = -i(vdn)*1e9
let unit_p_na = i(vdp)*1e9
echo "nb_v = $&nb_v"
echo "pb_v = $&pb_v"
echo "vcm_in_v = $&vcm_in_v"
echo "vref_bb_v = $&vref_bb_v"
echo "current_ua = $&current_ua"
echo "unit_n_na = $&unit_n_na"
echo "unit_p_na = $&unit_p_na"

alter iload dc = 100n
op
let draw_mv = (v(vref_bb) - op1.vref_bb_v)*1e3

alter iload dc = -100n
op
let return_mv = (v(vref_bb) - op1.vref_bb_v)*1e3

let shift_mv = max(abs(op2.draw_mv), abs(return_mv))
echo "vref_bb_shift_draw_mv = $&op2.draw_mv"
echo "vref_bb_shift_return_mv = $&return_mv"
echo "vref_bb_shift_mv = $&shift_mv"
.endc
.end
