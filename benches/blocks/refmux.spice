refmux block bench: reference settling after a select change, loaded by the comparator
vdd vdd 0 {vdd}

* levels from the bench, sources through 10 kOhm as from a trim dac
vsl sld 0 0.59
rsl sld vslice 10k
vov ovd 0 1.49
rov ovd vovl 10k

* select through 1 kOhm with 10 ns edges: overload at 0.25 ms, slice at 0.75 ms
vsel seld 0 pulse(0 {vdd} 0.25m 10n 10n 0.5m 1m)
rsel seld sel 1k

* clock of the comparator, rising at 0.5 and 1.5 ms
vck ckd 0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k

xdut vdd 0 vslice vovl sel ref refmux
xcomp vdd 0 env ref clk dout comparator
venv env 0 1.0
cdout dout 0 5f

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
.endc
.end
