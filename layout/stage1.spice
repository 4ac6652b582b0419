* ----------------------------------------------------------------------
* stage1.spice  Drawn first stage, for LVS
* ----------------------------------------------------------------------

* spice/stage1.spice with its estimated wire loads left out, because
* LVS refuses ideal capacitors and the drawn wires replace them.
.subckt stage1 ioutp ioutn qoutp qoutn inip inin inqp inqn vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ trima0 trima1 trima2 trima3 trima4 trimc0 trimc1 trimc2 trimc3 trimc4
+ rst ibi ibq vdda vddd vss

xsc iinp iinn ioutp ioutn qinp qinn qoutp qoutn inip inin inqp inqn vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ trima0 trima1 trima2 trima3 trima4 trimc0 trimc1 trimc2 trimc3 trimc4
+ rst vdda vddd vss sc1

xotai iinp iinn ioutp ioutn vcm ph1 ph1b ph2 ph2b ibi vdda vss ota1
xotaq qinp qinn qoutp qoutn vcm ph1 ph1b ph2 ph2b ibq vdda vss ota1
.ends
