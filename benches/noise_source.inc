* chain noise, an estimate sized from .noise
* ngspice devices are silent in transient, so the chain's input-referred
* density (noise_nv, nV/rtHz) is added in series with the lna input, and the
* tank resistance's thermal noise as a current across the tank. each is a
* sequence of unit gaussian samples every 1 us joined by straight lines, whose
* density at low frequency is sqrt(2 T) per rtHz for a step T, 0.5 dB lower at
* 137 kHz and 0.05 dB at 40.6 kHz.
nsequence_chain nchain seed_chain noise_sequence
nsequence_tank ntank seed_tank noise_sequence
.model noise_sequence noise_sequence step=1u
vseed_chain seed_chain 0 0
vseed_tank seed_tank 0 0
enoise inp_lna inp nchain 0 {noise_nv*1e-9/sqrt(2u)}
btank inn inp i = v(ntank)*sqrt(4*1.380649e-23*(temper + 273.15)/36.3k/2u)

* seeds from the run's own seed, ahead of every analysis
.control
let noise_seeds = sgauss(vector(2))
let seed_chain = noise_seeds[0]
let seed_tank = noise_seeds[1]
alter vseed_chain dc = seed_chain
alter vseed_tank dc = seed_tank
.endc
