* Stand-in for master_bias, for the tests of measure/trim.py only: ideal
* elements, no product circuit.  The master current is (16+code)/32 * iref, the
* code read from the trim pins t0..t4 (t0 = LSB, high above vdd/2), iref
* proportional to vref (iref at vref = 0.5 V).  Every output SOURCES its current
* out of the pin, as master_bias does; each branch is a fixed ratio k of it and
* moves by g per volt of its pin away from 0.6 V (its compliance).  A negative k
* makes that output sink (a reversed output).  vcm = 0.56 * vref.
.subckt master_bias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd vss
+ iref=18u kcsa=1.0 ksf=1.02 khi=0.97 klo=1.0 gcsa=0 gsf=0 ghi=0 glo=0
Bcode code vss V = (v(t0,vss) > v(vdd,vss)/2) + 2*(v(t1,vss) > v(vdd,vss)/2)
+ + 4*(v(t2,vss) > v(vdd,vss)/2) + 8*(v(t3,vss) > v(vdd,vss)/2) + 16*(v(t4,vss) > v(vdd,vss)/2)
Rcode code vss 1meg
Bm m vss V = (16 + v(code,vss))/32 * {iref} * v(vref,vss)/0.5
Rm m vss 1meg
Bimon vss imon I = v(m,vss)
Bcsa vss ib_csa I = {kcsa}*v(m,vss)*(1 + {gcsa}*(v(ib_csa,vss) - 0.6))
Bsf vss ib_sf I = {ksf}*v(m,vss)*(1 + {gsf}*(v(ib_sf,vss) - 0.6))
Bhi vss ib_hi I = {khi}*v(m,vss)*(1 + {ghi}*(v(ib_hi,vss) - 0.6))
Blo vss ib_lo I = {klo}*v(m,vss)*(1 + {glo}*(v(ib_lo,vss) - 0.6))
Rvref vref vss 1g
Evcm vcm vss vref vss 0.56
.ends master_bias
