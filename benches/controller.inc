* microcontroller pins: recal and wake_clr held low through 1 kOhm, wake word 0x0F35
* and max_errors 3 tied at the bridge; sar_clk and sar_dout tied low there, and the
* SAR outputs left on their own digital nets
vmcu mcu_low 0 0
rrecal mcu_low recal 1k
rwclr mcu_low wclr 1k
abridge [clk rst dout recal wclr
+ 0 0 0 0 vdd vdd vdd vdd 0 0 vdd vdd 0 vdd 0 vdd
+ 0 0 vdd vdd 0 0]
+ [dclk drst ddout drecal dwclr
+ dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ dm3 dm2 dm1 dm0 dsclk dsdout] tologic
* one threshold: between two levels the bridge reads unknown, and Icarus
* takes 1 to x and x to 0 as two falling edges, which stepped the code twice
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
acal [dclk drst ddout drecal dwclr dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ dm3 dm2 dm1 dm0 dsclk dsdout] [dg11 dg10 dg21 dg20 dsel ddone dover dtrk dacq dwake
+ dsclkg dsample dbits4 dbits3 dbits2 dbits1 dbits0 dvalid dcode4 dcode3 dcode2 dcode1 dcode0] controller
adac [dg11 dg10 dg21 dg20 dsel ddone dover dtrk dacq dwake]
+ [ag11 ag10 ag21 ag20 asel cal_done overload atrk aacq awake] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
xb11 ag11 0 0 vdd vdd bg11 sky130_fd_sc_hd__buf_2
xb10 ag10 0 0 vdd vdd bg10 sky130_fd_sc_hd__buf_2
xb21 ag21 0 0 vdd vdd bg21 sky130_fd_sc_hd__buf_2
xb20 ag20 0 0 vdd vdd bg20 sky130_fd_sc_hd__buf_2
xbsel asel 0 0 vdd vdd bsel sky130_fd_sc_hd__buf_2
xbtrk atrk 0 0 vdd vdd btrk sky130_fd_sc_hd__buf_2
xbacq aacq 0 0 vdd vdd bacq sky130_fd_sc_hd__buf_2
xbwake awake 0 0 vdd vdd bwake sky130_fd_sc_hd__buf_2
rg11 bg11 g11 1k
rg10 bg10 g10 1k
rg21 bg21 g21 1k
rg20 bg20 g20 1k
rsel bsel sel 1k
rtrk btrk trk 1k
racq bacq acq 1k
rwake bwake wake 1k
