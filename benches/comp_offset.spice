comparator offset bench: at the slice level, driven from the op-amp as in the channel
.param rlift=290meg

* ramped level on the slice input, slice selected
vsel sel 0 0
vext ext 0 {vdd}
xref vdd 0 vlevel vother vother vother ext sel ref refmux

.include benches/comp_offset.inc
.end
