#!/bin/sh
# writes lna_tone.txt and lna_noise.raw into the folder given, with the installed
# ngspice and the sky130A tt models; the tests run it into a temporary folder, so
# the readers always meet the output of the ngspice that the project runs
set -e
here=$(cd "$(dirname "$0")" && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# noise vectors kept: totals of every device, two parts of each resistor, and
# two partial entries that the ranking must skip
vectors="onoise_spectrum inoise_spectrum onoise.m.xlna.xmt.msky130_fd_pr__nfet_01v8"
for device in xm1a xm1b xm1c xm1d xm2a xm2b xm2c xm2d xd1 xd2 xd3 xd4; do
    vectors="$vectors onoise.m.xlna.$device.msky130_fd_pr__nfet_01v8_lvt"
done
for resistor in xrlp xrln xrbp xrbn; do
    vectors="$vectors onoise_r.xlna.$resistor.x0.rbody onoise_r.xlna.$resistor.x0.rhead"
done
vectors="$vectors onoise.m.xlna.xm1a.msky130_fd_pr__nfet_01v8_lvt.id onoise_r.xlna.xrlp.x0.rbody_thermal"

cat > "$work/cases.spice" <<DECK
lna cases for the measurement readers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $root/circuits/lna.spice

vdd vdd 0 1.8
vnb nb 0 0.62
vcm vcm_in 0 0.7
vinp inp vcm_in dc 0 ac 0.5 sin(0 0.5m 40.6k)
vinn inn vcm_in dc 0 ac 0.5 180 sin(0 -0.5m 40.6k)
xlna vdd 0 inp inn outp outn nb vcm_in lna
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2u 80u 0 2u
linearize v(inp) v(inn) v(outp) v(outn)
wrdata lna_tone.txt v(inp) v(inn) v(outp) v(outn)

set filetype=ascii
noise v(outp, outn) vinp lin 1 40.6k 40.6k 1
write lna_noise.raw $vectors
.endc
.end
DECK

cd "$work"
ngspice -b cases.spice > ngspice.log 2>&1 || { cat ngspice.log; exit 1; }
cp lna_tone.txt lna_noise.raw "$out/"
