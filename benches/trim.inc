* trim: the mean of env from 1 to 3 ms, after start-up and before the first
* clock edge, held after, levels through 10 kOhm
* a positive trim_v fixes the mean instead, as a trim made once at another
* temperature and supply would
.param trim_v=0
vwin win 0 pwl(0 0 1m 0 1.001m 1 3m 1 3.001m 0)
bmean 0 mean i = 1n/2m*v(env)*v(win)
cmean mean 0 1n
rmean mean 0 1e12
bslice sld 0 v = ({trim_v} > 0 ? {trim_v} : v(mean)) + 0.04
bovl ovd 0 v = ({trim_v} > 0 ? {trim_v} : v(mean)) + 0.9
rslice sld vslice 10k
rovl ovd vovl 10k
