ook bench: 8-bit pattern at 30 uV rms with the chain's noise, first bit 0.25 ms after a whole millisecond
.param pstart=4.25m
.include benches/ook.inc
.end
