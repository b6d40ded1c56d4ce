.subckt lna vdd vss inp inn outp outn nb vcm_in

* tail, 55 units of the nb rail
* 5.5 uA rather than the planned 5 buys the noise margin that extraction needs at ff_hot.
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=55 nf=55 l=8 ad=15.95 as=15.95 pd=141.8 ps=141.8

* input pair, 1000 um2 of gate a side, each side split in two for the quad
* lvt because it gives about a fifth less thermal noise power than nfet_01v8 at this current.
* its flicker model is also ten times lower, but the area stays sized for nfet_01v8 flicker.
xm1a outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=500 nf=25 l=1 ad=145 as=145 pd=1014.5 ps=1014.5
xm1b outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=500 nf=25 l=1 ad=145 as=145 pd=1014.5 ps=1014.5
xm2a outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=500 nf=25 l=1 ad=145 as=145 pd=1014.5 ps=1014.5
xm2b outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=500 nf=25 l=1 ad=145 as=145 pd=1014.5 ps=1014.5

* loads, 164 kOhm for a 0.45 V drop
xrlp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=710
xrln vdd outn vss sky130_fd_pr__res_high_po_1p41 l=710

* gate bias, 5.5 MOhm a side to vcm_in
xrbp inp vcm_in vss sky130_fd_pr__res_high_po_0p35 l=5923
xrbn inn vcm_in vss sky130_fd_pr__res_high_po_0p35 l=5923

* wire loads, estimates
cwt tail vss 20f
cwop outp vss 20f
cwon outn vss 20f
.ends
