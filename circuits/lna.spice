.subckt lna vdd vss inp inn outp outn nb vcm_in

* tail, 55 units of the nb rail, drawn as 5 rows of 11
* 5.5 uA rather than the planned 5 buys the noise margin that extraction needs at ff_hot.
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=55 nf=55 l=8 ad=8.7 as=8.7 pd=77.4 ps=77.4

* input pair, 1000 um2 of gate a side in four groups of 10 fingers, ABBA over BAAB
* lvt because it gives about a fifth less thermal noise power than nfet_01v8 at this current.
* its flicker model is also ten times lower, but the area stays sized for nfet_01v8 flicker.
xm1a outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm1b outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm1c outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm1d outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm2a outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm2b outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm2c outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9
xm2d outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=250 nf=10 l=1 ad=36.25 as=36.25 pd=252.9 ps=252.9

* dummy fingers at the row ends, off and shorted to the tail
xd1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=3.625 pd=50.58 ps=25.29
xd2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=3.625 pd=50.58 ps=25.29
xd3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=3.625 pd=50.58 ps=25.29
xd4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=3.625 pd=50.58 ps=25.29

* loads, 164 kOhm for a 0.45 V drop
xrlp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=710
xrln vdd outn vss sky130_fd_pr__res_high_po_1p41 l=710

* gate bias, 5.5 MOhm a side to vcm_in
xrbp inp vcm_in vss sky130_fd_pr__res_high_po_0p35 l=5923
xrbn inn vcm_in vss sky130_fd_pr__res_high_po_0p35 l=5923
.ends
