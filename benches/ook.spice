ook bench: 8-bit pattern at 30 uV rms with the chain's noise, first bit on a whole millisecond
.param pstart=4m
.include benches/ook.inc
.end
