ook bench: 8-bit pattern at 30 uV rms with the chain's noise, first bit 0.50 ms after a whole millisecond
.param pstart=4.5m
* chain noise, seeded noise sequences at the IC input; the deck sizes
* them from .noise at its corner before the transient
.param noise_nv=32
.include benches/noise_source.inc
.include benches/ook.inc
.end
