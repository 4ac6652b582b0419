* stage1.sp  First complex stage with its decisions held

* ----------------------------------------------------------------------
* Test conditions, stimuli off by default
* ----------------------------------------------------------------------
.param period   = {1/13e6}
.param start    = 10n
.param vcm      = 0.9
.param vrefp    = 1.15
.param vrefn    = 0.65
.param fimage   = 3.25e6
.param fripple  = 4.55e6
.param amp_img  = 0
.param amp_diff = 0
.param amp_vdd  = 0
.param tflip    = 1

* ----------------------------------------------------------------------
* Supplies and references; VDDA carries the ripple of the supply test
* ----------------------------------------------------------------------
vvdda  vdda  0 sin({vdd} {amp_vdd} {fripple} 0 0 0)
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
* Complex inputs: the image tone at +3.25 MHz and the 4.55 MHz tone,
* both positive sequence (I = cos, Q = sin), amplitudes per rail
* ----------------------------------------------------------------------
vip1   sip   sip2 sin(0 {amp_img/2} {fimage} 0 0 90)
vip2   sip2  0    sin({vcm} {amp_diff/2} {fripple} 0 0 90)
vin1   sin_  sin2 sin(0 {-amp_img/2} {fimage} 0 0 90)
vin2   sin2  0    sin({vcm} {-amp_diff/2} {fripple} 0 0 90)
vqp1   sqp   sqp2 sin(0 {amp_img/2} {fimage} 0 0 0)
vqp2   sqp2  0    sin({vcm} {amp_diff/2} {fripple} 0 0 0)
vqn1   sqn   sqn2 sin(0 {-amp_img/2} {fimage} 0 0 0)
vqn2   sqn2  0    sin({vcm} {-amp_diff/2} {fripple} 0 0 0)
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
* Load: the second stage's switched capacitors, its amplifier nodes on
* VCM, so each output sees Cg as it does in the modulator
* ----------------------------------------------------------------------
xload vcm vcm vcm vcm vcm vcm vcm vcm i1p i1n q1p q1n vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ rst vdda vddd 0 sc2
cbias3 ib3 0 10f
cbias4 ib4 0 10f
ccmp   cmpclk 0 30f
