* Three-stage ring of one-fin lvt FinFET inverters, 0.3 pF on each node (about 30 ns a period at tt),
* whose supply VR comes from 0.7 V through 2 kohm with 1 nF on it: a slow bias mode of about 1.9 us
* (the 2 kohm in parallel with the ring's own 35 kohm or so, times 1 nF), some 60 periods. The ring
* draws about 19 uA, so VR settles near 0.662 V from its operating point about 10 mV above. The slow
* mode is declared by its upper bound, 2 kohm times 1 nF. A test case of the Floquet budget, not IP.
*@ slow vr 2e-6
*@ circuit
vsupply supply 0 0.7
rbias supply vr 2k
cbias vr 0 1n
np1 b a vr vr pmos_lvt l=20n nfin=1
nn1 b a 0 0 nmos_lvt l=20n nfin=1
np2 c b vr vr pmos_lvt l=20n nfin=1
nn2 c b 0 0 nmos_lvt l=20n nfin=1
np3 a c vr vr pmos_lvt l=20n nfin=1
nn3 a c 0 0 nmos_lvt l=20n nfin=1
ca a 0 0.3p
cb b 0 0.3p
cc c 0 0.3p
*@ running
* a 20 fC push out of the ring's balanced operating point
istart 0 a pwl(0 0 1n 10u 2n 10u 3n 0)
*@ held
