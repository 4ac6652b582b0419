* stage1.sp  First complex stage with its decisions held

* ----------------------------------------------------------------------
* Test conditions, stimuli off by default; period, start and the
* reference levels come from the command bench
* ----------------------------------------------------------------------
.param fimage   = 3.25e6
.param fripple  = 4.55e6
.param amp_img  = 0
.param amp_diff = 0
.param amp_vdd  = 0
.param tflip    = 1
.param tstim    = {start+6*period}

* ----------------------------------------------------------------------
* Supplies and references; VDDA carries the ripple of the supply test
* ----------------------------------------------------------------------
* Every stimulus starts at tstim, four cycles after reset, from a zero
* crossing. The stage leaves reset through a large-signal recovery, so a
* stimulus present before then would change the ring it starts with.
vvdda  vdda  0 sin({vdd} {amp_vdd} {fripple} {tstim} 0 0)
vvddd  vddd  0 {vddd}
vsrefp srefp 0 {vrefp}
vsrefn srefn 0 {vrefn}
vsvcm  svcm  0 {vcm}
rrefp  srefp vrefp 1k
rrefn  srefn vrefn 1k
rvcm   svcm  vcm   1k

* ----------------------------------------------------------------------
* Clock, reset and held decisions (V_I = +1 until tflip, V_Q = -1)
* ----------------------------------------------------------------------
vsclk  sclk  0 pulse(0 {vddd} {start} 0.5n 0.5n {period/2-0.5n} {period})
rclk   sclk  clk 1k
vsrst  srst  0 pwl(0 {vddd} {start+2*period} {vddd} {start+2*period+0.5n} 0)
rrst   srst  rst 1k
vsdi   sdi   0 pwl(0 {vddd} {tflip} {vddd} {tflip+0.5n} 0)
vsdq   sdq   0 0
rdi    sdi   di 1k
rdq    sdq   dq 1k

* ----------------------------------------------------------------------
* Inputs: the image tone at +3.25 MHz, positive sequence (I = cos,
* Q = sin), and the 4.55 MHz reference, a real tone on I alone.
* Amplitudes are differential, per rail.
* ----------------------------------------------------------------------
* The image tone on I starts a quarter period ahead of tstim, so that it
* is a cosine from there. The reference starts at tstim as the ripple does.
vip1   sip   sip2 sin(0 {amp_img/2} {fimage} {tstim-0.25/fimage} 0 0)
vip2   sip2  0    sin({vcm} {amp_diff/2} {fripple} {tstim} 0 0)
vin1   sin_  sin2 sin(0 {-amp_img/2} {fimage} {tstim-0.25/fimage} 0 0)
vin2   sin2  0    sin({vcm} {-amp_diff/2} {fripple} {tstim} 0 0)
vqp1   sqp   sqp2 sin(0 {amp_img/2} {fimage} {tstim} 0 0)
vqp2   sqp2  0    {vcm}
vqn1   sqn   sqn2 sin(0 {-amp_img/2} {fimage} {tstim} 0 0)
vqn2   sqn2  0    {vcm}
rip    sip   inip 1k
rin    sin_  inin 1k
rqp    sqp   inqp 1k
rqn    sqn   inqn 1k

* ----------------------------------------------------------------------
* Trim at mid-code 16 (10000b)
* ----------------------------------------------------------------------
vslo   tlo   0 0
vshi   thi   0 {vddd}
rta0   tlo   ta0 1k
rta1   tlo   ta1 1k
rta2   tlo   ta2 1k
rta3   tlo   ta3 1k
rta4   thi   ta4 1k
rtc0   tlo   tc0 1k
rtc1   tlo   tc1 1k
rtc2   tlo   tc2 1k
rtc3   tlo   tc3 1k
rtc4   thi   tc4 1k

* ----------------------------------------------------------------------
* First stage with its clock generator, bias and DAC drive
* ----------------------------------------------------------------------
xclk  clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk vddd 0 clkgen
xbias ib1 ib2 ib3 ib4 vdda 0 bias
xdac  di dq ph1 pi pib ni nib pq pqb nq nqb vddd 0 dacdrv
xs1   i1p i1n q1p q1n inip inin inqp inqn vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ ta0 ta1 ta2 ta3 ta4 tc0 tc1 tc2 tc3 tc4 rst ib1 ib2 vdda vddd 0 stage1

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
cbias3 ib3 0 10f
cbias4 ib4 0 10f
ccmp   cmpclk 0 30f
