comparator offset bench: at the overload level, driven from the op-amp as in the channel
.param rlift=11meg

* ramped level on the overload input, overload selected
vsel seld 0 {vdd}
rsel seld sel 1k
vext ext 0 {vdd}
xref vdd 0 vother vlevel vother vother ext sel ref refmux

.include benches/comp_offset.inc
.end
