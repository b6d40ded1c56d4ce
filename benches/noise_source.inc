* chain noise, an estimate sized from .noise
* ngspice devices are silent in transient, so the chain's input-referred
* density (noise_nv, nV/rtHz) is added in series with the lna input, and the
* tank resistance's thermal noise as a current across the tank. each is a
* gaussian sequence held for 2 us and smoothed by a 0.5 MHz pole; a held
* sequence of step T has a density of sigma sqrt(2 T) per rtHz.
* the sequences are 1 nA into 1 Ohm, so that the smoothing capacitors' charge
* stays far below chgtol and their own truncation error does not set the time
* step (at 1 A it held the step near 0.19 us).
inchain 0 nchain dc 0 trrandom(2 2u 0 1n 0)
rnchain nchain 0 1 noisy=0
cnchain nchain 0 0.3u
enoise inp_lna inp nchain 0 {noise_nv/sqrt(4u)}

intank 0 ntank dc 0 trrandom(2 2u 0 1n 0)
rntank ntank 0 1 noisy=0
cntank ntank 0 0.3u
btank inn inp i = 1e9*v(ntank)*sqrt(4*1.380649e-23*(temper + 273.15)/36.3k/4u)
