* agauss per reference: an AGAUSS .param in the form of the kit's parameter files, a plain one
.param switch = 1
.param factor = 1
.param p = {0.0+factor*0.0} + factor*switch*AGAUSS(0,1,1)
.param q = 1
.param pp = {p}
V1 a 0 1
* two references of p
Rp1 a 0 {1k*(1 + 0.1*p)}
Rp2 a 0 {1k*(1 + 0.1*p)}
* control: two references of q
Rq1 a 0 {1k*q}
Rq2 a 0 {1k*q}
* two references of a .param defined from p
Rpp1 a 0 {1k*(1 + 0.1*pp)}
Rpp2 a 0 {1k*(1 + 0.1*pp)}
* gauss is relative to its first argument, which the kit's cj tails set to 0
Rg a 0 {1k*(1 + gauss(0, 0.025, 1))}
.end
