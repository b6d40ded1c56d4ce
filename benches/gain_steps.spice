gain steps bench: carrier-band gain at codes 0 to 6
.include circuits/savwake.spice
.param b11=0 b10=0 b21=0 b20=0

vdd vdd 0 {vdd}
ibias vdd ibias 500n

* transducer and tank, driven by a floating source behind 10 MOhm
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k
vsrc src inn dc 0 ac 1
rsrc src inp 10meg

* gain bits, through 1 kOhm
vg11 d11 0 {b11*vdd}
vg10 d10 0 {b10*vdd}
vg21 d21 0 {b21*vdd}
vg20 d20 0 {b20*vdd}
rg11 d11 g11 1k
rg10 d10 g10 1k
rg21 d21 g21 1k
rg20 d20 g20 1k

* quiet controls
vhi hi 0 {vdd}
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

xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake
cdout dout 0 5f

.control
set num_threads=1
let gains = vector(7)

* code to g1, g2: vga1 takes codes 1 to 3, vga2 codes 4 to 6
compose bits11 values 0 0 1 1 1 1 1
compose bits10 values 0 1 0 1 1 1 1
compose bits21 values 0 0 0 0 0 1 1
compose bits20 values 0 0 0 0 1 0 1
let code = 0
while code < 7
  let bit11 = const.bits11[const.code]
  let bit10 = const.bits10[const.code]
  let bit21 = const.bits21[const.code]
  let bit20 = const.bits20[const.code]
  alterparam b11 = $&bit11
  alterparam b10 = $&bit10
  alterparam b21 = $&bit21
  alterparam b20 = $&bit20
  reset
  ac lin 1 40.6k 40.6k
  let gain = db((v(xtop.vga2p) - v(xtop.vga2n))/(v(inp) - v(inn)))
  let const.gains[const.code] = gain
  echo "code $&const.code: $&gain dB"
  setplot const
  let code = code + 1
end

let range_db = gains[6] - gains[0]
let smallest = gains[1] - gains[0]
let index = 1
while index < 6
  let step = gains[index + 1] - gains[index]
  if step < smallest
    let smallest = step
  end
  let index = index + 1
end
echo "range_db = $&range_db"
echo "smallest_step_db = $&smallest"
.endc
.end
