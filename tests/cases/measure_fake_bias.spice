* Stand-in for master_bias, for the tests of measure/trim.py only: ideal
* elements, no product circuit.  The master current is (16+code)/32 * iref, the
* code read from the trim pins t0..t4 (t0 = LSB, high above vdd/2), iref
* proportional to vref (iref at vref = 0.5 V).  Branches are fixed ratios of it.
* imon and ib_csa, ib_hi, ib_lo sink current into the cell; ib_sf sources it.
.subckt master_bias vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm vdd vss
+ iref=18u kcsa=1.0 ksf=1.02 khi=0.97 klo=1.0
Bcode code vss V = (v(t0,vss) > v(vdd,vss)/2) + 2*(v(t1,vss) > v(vdd,vss)/2)
+ + 4*(v(t2,vss) > v(vdd,vss)/2) + 8*(v(t3,vss) > v(vdd,vss)/2) + 16*(v(t4,vss) > v(vdd,vss)/2)
Rcode code vss 1meg
Bm m vss V = (16 + v(code,vss))/32 * {iref} * v(vref,vss)/0.5
Rm m vss 1meg
Bimon imon vss I = v(m,vss)
Bcsa ib_csa vss I = {kcsa}*v(m,vss)
Bsf vss ib_sf I = {ksf}*v(m,vss)
Bhi ib_hi vss I = {khi}*v(m,vss)
Blo ib_lo vss I = {klo}*v(m,vss)
Rvref vref vss 1g
Evcm vcm vss vdd vss 0.5
.ends master_bias
