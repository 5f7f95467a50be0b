.subckt ind_pi a b ct sub ldiff=3n q=10 f0=3.2g k=0.5 cox=60f

* SERIES BRANCH
* The two halves of a symmetric coil couple, so the differential inductance is 2 Lh (1 + k).
* Q is set on the series branch alone: R = 2 pi f0 ldiff / q.
la a na {ldiff/(2*(1+k))} $ half coil, 1 nH at 3 nH, k = 0.5
ra na ct {3.14159265*f0*ldiff/q} $ half the series loss, 3.0 ohm
lb ct nb {ldiff/(2*(1+k))} $ half coil
rb nb b {3.14159265*f0*ldiff/q} $ half the series loss
k1 la lb {k} $ interleaved turns

* OXIDE
ca a sub {cox} $ half of about 120 fF of top metal over field oxide
cb b sub {cox} $ other end

.ends ind_pi
