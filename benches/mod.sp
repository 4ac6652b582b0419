* mod.sp  Whole modulator converting the -6 dBFS complex test tone

* ----------------------------------------------------------------------
* Test conditions; period, start and the reference levels come from the
* command bench
* ----------------------------------------------------------------------
.param ftone  = {194/(512*period)}
.param amp    = 0.125

* ----------------------------------------------------------------------
* Supplies and references, each reference through 1 kohm
* ----------------------------------------------------------------------
vvdda  vdda  0 {vdd}
vvddd  vddd  0 {vddd}
vsrefp srefp 0 {vrefp}
vsrefn srefn 0 {vrefn}
vsvcm  svcm  0 {vcm}
rrefp  srefp vrefp 1k
rrefn  srefn vrefn 1k
rvcm   svcm  vcm   1k

* ----------------------------------------------------------------------
* Clock and reset, 0.5 ns edges through 1 kohm
* ----------------------------------------------------------------------
vsclk  sclk  0 pulse(0 {vddd} {start} 0.5n 0.5n {period/2-0.5n} {period})
rclk   sclk  clk 1k
vsrst  srst  0 pwl(0 {vddd} {start+2*period} {vddd} {start+2*period+0.5n} 0)
rrst   srst  rst 1k

* ----------------------------------------------------------------------
* Complex tone: I = cos, Q = sin, so it sits at +4.9258 MHz
* ----------------------------------------------------------------------
vsip   sip   0 sin({vcm}  {amp} {ftone} 0 0 90)
vsin   sin_  0 sin({vcm} {-amp} {ftone} 0 0 90)
vsqp   sqp   0 sin({vcm}  {amp} {ftone} 0 0 0)
vsqn   sqn   0 sin({vcm} {-amp} {ftone} 0 0 0)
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
* Modulator, outputs loaded like the retiming flops
* ----------------------------------------------------------------------
xdut vdda vddd 0 clk inip inin inqp inqn vrefp vrefn vcm
+ ta0 ta1 ta2 ta3 ta4 tc0 tc1 tc2 tc3 tc4 rst douti doutq hoaquad_core
cdouti douti 0 10f
cdoutq doutq 0 10f
