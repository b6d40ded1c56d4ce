refmux block bench: reference settling after a select change from the pins and from the internal levels, loaded by the comparator
vdd vdd 0 {vdd}

* levels from the bench, sources through 10 kOhm as from a trim dac
vsl sld 0 0.59
rsl sld vslice 10k
vov ovd 0 1.49
rov ovd vovl 10k

* internal levels set apart from the pins, behind the source resistance of the levels divider's taps
vsli slid 0 0.62
rsli slid vslice_int 1meg
vovi ovid 0 1.38
rovi ovid vovl_int 4.3meg

* select through 1 kOhm with 10 ns edges: overload at 0.25 ms, slice at 0.75 ms
vsel seld 0 pulse(0 {vdd} 0.25m 10n 10n 0.5m 1m)
rsel seld sel 1k

* clock of the comparator, rising at 0.5 and 1.5 ms
vck ckd 0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

* pins selected, and internal levels selected
vhi hid 0 {vdd}
rhi hid ext_pins 1k
vlo lod 0 0
rlo lod ext_int 1k
xdut vdd 0 vslice vovl vslice_int vovl_int ext_pins sel ref refmux
xcomp vdd 0 env ref clk dout comparator
xint vdd 0 vslice vovl vslice_int vovl_int ext_int sel ref_int refmux
xcomp_int vdd 0 env ref_int clk dout_int comparator
venv env 0 1.0
cdout dout 0 5f
cdout_int dout_int 0 5f

.control
set num_threads=1
tran 0.1u 1.3m

* time to come within 1 mV of the new level
meas tran tovl when v(ref)=1.489 td=0.25m rise=1
meas tran tsl when v(ref)=0.591 td=0.75m fall=1
let ovl_settle_us = (tovl - 0.25m)*1e6
let slice_settle_us = (tsl - 0.75m)*1e6
echo "ovl_settle_us = $&ovl_settle_us"
echo "slice_settle_us = $&slice_settle_us"

* level held across the comparator's clock edge
meas tran ovl_v find v(ref) at=0.74m
meas tran slice_v find v(ref) at=1.24m
let ovl_error_mv = (ovl_v - 1.49)*1e3
let slice_error_mv = (slice_v - 0.59)*1e3
echo "ovl_error_mv = $&ovl_error_mv"
echo "slice_error_mv = $&slice_error_mv"

* the same with ext low
meas tran tovl_int when v(ref_int)=1.379 td=0.25m rise=1
meas tran tsl_int when v(ref_int)=0.621 td=0.75m fall=1
let int_ovl_settle_us = (tovl_int - 0.25m)*1e6
let int_slice_settle_us = (tsl_int - 0.75m)*1e6
echo "int_ovl_settle_us = $&int_ovl_settle_us"
echo "int_slice_settle_us = $&int_slice_settle_us"
meas tran ovl_int_v find v(ref_int) at=0.74m
meas tran slice_int_v find v(ref_int) at=1.24m
let int_ovl_error_mv = (ovl_int_v - 1.38)*1e3
let int_slice_error_mv = (slice_int_v - 0.62)*1e3
echo "int_ovl_error_mv = $&int_ovl_error_mv"
echo "int_slice_error_mv = $&int_slice_error_mv"
.endc
.end
