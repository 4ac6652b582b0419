* ----------------------------------------------------------------------
* stage2.spice  Second complex integrator: sc2 and two ota2
* ----------------------------------------------------------------------

.subckt stage2 ioutp ioutn qoutp qoutn i1p i1n q1p q1n vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ rst ibi ibq vdda vddd vss

xsc iinp iinn ioutp ioutn qinp qinn qoutp qoutn i1p i1n q1p q1n vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ rst vdda vddd vss sc2

xotai iinp iinn ioutp ioutn vcm ph1 ph1b ph2 ph2b ibi vdda vss ota2
xotaq qinp qinn qoutp qoutn vcm ph1 ph1b ph2 ph2b ibq vdda vss ota2

* estimated wire loads
cwsii  iinp  vss 10f
cwsin  iinn  vss 10f
cwsqp  qinp  vss 10f
cwsqn  qinn  vss 10f
cwoip  ioutp vss 30f
cwoin  ioutn vss 30f
cwoqp  qoutp vss 30f
cwoqn  qoutn vss 30f
.ends
