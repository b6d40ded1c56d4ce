* two-stage miller op-amp for the baseband envelope
* the inputs sit at 1.1 to 1.4 V, so the pair is nmos and the loads are
* lvt pmos: a 1 V pfet_01v8 diode would leave the pair in triode at ss_cold.
.subckt opamp vdd vss inp inn out nb pb

* tail, 2 units of the nb rail
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16

* input pair, weak inversion at 10 nA/um
xm1 x inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
xm3 d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=2 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm4 x d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=2 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* second stage, 12 load fingers against 6 units of the nb rail
xm5 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 nf=12 l=4 ad=13.92 as=13.92 pd=102.96 ps=102.96
xm6 out nb vss vss sky130_fd_pr__nfet_01v8 w=6 nf=6 l=8 ad=1.74 as=1.74 pd=15.48 ps=15.48

* miller compensation with nulling resistor
xcc x z sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrz z out vss sky130_fd_pr__res_high_po_0p35 l=215

* wire loads, estimates
cwx x vss 5f
cwd d vss 5f
cwt tail vss 5f
cwo out vss 10f
.ends
