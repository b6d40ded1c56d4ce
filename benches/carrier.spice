carrier bench: carrier-band gain at code 6, the lna operating point, the no-signal envelope and the pin loads
.include circuits/savwake.spice

vdd vdd 0 {vdd}
ibias vdd ibias 500n

* transducer and tank, driven by a floating source behind 10 MOhm
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k
vsrc src inn dc 0 ac 1
rsrc src inp 10meg

* code 6 and quiet controls, through 1 kOhm
vhi hi 0 {vdd}
rg11 hi g11 1k
rg10 hi g10 1k
rg21 hi g21 1k
rg20 hi g20 1k
vlo lo 0 0
rsel lo sel 1k
* bench levels, tracker idle
rext hi ext 1k
rtrk lo trk 1k
racq lo acq 1k
rclk lo clk 1k
vslice sld 0 0.54
vovl ovd 0 1.44
rslice sld vslice 10k
rovl ovd vovl 10k

* input current through vpin; ienv probes env's output impedance
vpin inp inp_ic 0
ienv 0 env dc 0 ac 0

xtop vdd 0 inp_ic inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake
cdout dout 0 5f

* replica of the lna tail, set to its gate and drain voltages after the operating point
* the extracted lna has no device named xmt, so the tail's saturation voltage is read here.
vrepg repg 0 0
vrepd repd 0 0
xrep repd repg 0 0 sky130_fd_pr__nfet_01v8 w=55 nf=55 l=8 ad=8.7 as=8.7 pd=77.4 ps=77.4

.control
set num_threads=1
op
let tail_vds = v(xtop.xlna.tail)
let tail_gate = v(xtop.nb)
set tail_vds = "$&tail_vds"
set tail_gate = "$&tail_gate"
let incm_error_mv = (v(inp) - v(xtop.vcm_in))*1e3
echo "incm_error_mv = $&incm_error_mv"
let v0_v = v(env)
echo "v0_v = $&v0_v"

* pin loads: ibias pin voltage at 500 nA, reference pins' input current
let ibias_pin_v = v(ibias)
echo "ibias_pin_v = $&ibias_pin_v"
let vslice_pin_na = (v(sld) - v(vslice))/10k*1e9
let vovl_pin_na = (v(ovd) - v(vovl))/10k*1e9
let level_pin_na = max(abs(vslice_pin_na), abs(vovl_pin_na))
echo "level_pin_na = $&level_pin_na"

* mixer tail drain-source voltage over its saturation voltage
let mixer_tail_margin_mv = (v(xtop.xmixer.tail) - @m.xtop.xmixer.xmt1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "mixer_tail_margin_mv = $&mixer_tail_margin_mv"

ac lin 1 40.6k 40.6k
let gain = db((v(xtop.vga2p) - v(xtop.vga2n))/(v(inp) - v(inn)))
let gain_db = gain
echo "gain_db = $&gain_db"

* differential input admittance at the carrier, as a parallel r and c
let yin = i(vpin)/(v(inp) - v(inn))
let input_mohm = 1/real(yin)/1e6
let input_pf = imag(yin)/(2*pi*40.6k)*1e12
echo "input_mohm = $&input_mohm"
echo "input_pf = $&input_pf"

* env's output impedance at 250 Hz, the bit rate, with the comparator and levels block on it
alter vsrc ac = 0
alter ienv ac = 1
ac lin 1 250 250
let env_zout_ohm = mag(v(env))
echo "env_zout_ohm = $&env_zout_ohm"

* tail saturation margin, from the replica at the tail's own bias
alter vrepg dc = $tail_gate
alter vrepd dc = $tail_vds
op
let tail_margin_mv = ($tail_vds - @m.xrep.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
