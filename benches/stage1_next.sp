* stage1_next.sp  Load of the first stage: the whole second stage

* ----------------------------------------------------------------------
* The second stage as in the modulator core, with its two amplifiers,
* fed by the bias cell's other outputs and by the held decisions. Without
* the loop it integrates the first stage's ring and a constant DAC charge,
* so its outputs grow towards the rails within some tens of cycles; the
* deck shows what that does to the first stage and to the VCM pin.
* ----------------------------------------------------------------------
xs2 i2p i2n q2p q2n i1p i1n q1p q1n vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ rst ib3 ib4 vdda vddd 0 stage2
