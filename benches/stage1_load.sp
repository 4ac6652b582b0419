* stage1_load.sp  Load of the first stage in the fs and ota_step decks

* ----------------------------------------------------------------------
* Load: the sampling network of the second stage, as drawn in sc2. Its
* top plates see only VCM while the second-stage amplifier holds its
* summing nodes there, so the rest of sc2 is left out.
* ----------------------------------------------------------------------
.subckt nextg gp gn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdda
xgn   gp bn ph1 ph1b vcm vdda swtg
xgp   gn bp ph1 ph1b vcm vdda swtg
xcgn  tn bn sky130_fd_pr__cap_mim_m3_1 W=10.77 L=10.77 MF=1 m=1
xcgp  tp bp sky130_fd_pr__cap_mim_m3_1 W=10.77 L=10.77 MF=1 m=1
xtvn  tn vcm ph1e ph1eb vcm vdda swtg4
xtsn  tn vcm ph2e ph2eb vcm vdda swtg4
xtvp  tp vcm ph1e ph1eb vcm vdda swtg4
xtsp  tp vcm ph2e ph2eb vcm vdda swtg4
xshg  bn bp ph2 ph2b vcm vdda swtg
.ends

xloadi q1p q1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdda nextg
xloadq i1n i1p vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdda nextg

* The bias outputs of the second stage's amplifiers, which this load leaves out
cbias3 ib3 0 10f
cbias4 ib4 0 10f
