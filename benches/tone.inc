* transducer and tank, driven by a floating source behind 10 MOhm; the
* including deck sets tone_uv and drives node tone from 0 to 1
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k
bsig src inn v = {peak}*v(tone)*sin(2*pi*40.6k*time)
rsrc src inp 10meg

* source peak for the tone's rms level across the tank, from the tank's admittance
* and the lna input (9 MOhm and 3.2 pF at tt, from an ac run of the carrier bench).
* d_cosim runs once a deck, so no ac run can precede the transient.
.param omega={2*3.14159265*40.6k}
.param conductance={1/36.3k + 1/9meg}
.param susceptance={omega*(1.55n + 3.2p) - 1/(omega*10m)}
.param peak={tone_uv*1e-6*sqrt(2)*sqrt((1 + 10meg*conductance)*(1 + 10meg*conductance) + (10meg*susceptance)*(10meg*susceptance))}
