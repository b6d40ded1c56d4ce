* reference selector: ref follows vslice while sel is low, vovl while high
.subckt refmux vdd vss vslice vovl sel ref

* select inverter
xmi1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slice gate
xms1 vslice selb ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 vslice sel ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* overload gate
xmo1 vovl sel ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo2 vovl selb ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor, 0.5 pF
* sized so the clock's kickback moves ref about as much as env at both levels.
* 1 pF left up to 8 mV of offset at the slice level, 0.25 pF 17 mV at overload.
xchold ref vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends
