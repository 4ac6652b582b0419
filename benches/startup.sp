* startup.sp  Bias start-up after a slow supply ramp

* ----------------------------------------------------------------------
* Slow ramp, 50 us from 0 V, and a supply that is on from the start
* ----------------------------------------------------------------------
vslow  vslow 0 pwl(0 0 50u {vdd})
von    von   0 {vdd}

* The on-state copies start with pb pulled to 0.7 V, so their reference
* current does not depend on the start-up circuit under test.
.ic v(xon.pb)=0.7 v(xpin.pb)=0.7

* ----------------------------------------------------------------------
* Two references, each with four OTA bias diodes
* ----------------------------------------------------------------------
xslow  s1 s2 s3 s4 vslow 0 bias
xon    f1 f2 f3 f4 von   0 bias

vms1 s1 sd1 0
vms2 s2 sd2 0
vms3 s3 sd3 0
vms4 s4 sd4 0
vmf1 f1 fd1 0
vmf2 f2 fd2 0
vmf3 f3 fd3 0
vmf4 f4 fd4 0

xns1 sd1 sd1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 sd2 sd2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 sd3 sd3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 sd4 sd4 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf1 fd1 fd1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf2 fd2 fd2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf3 fd3 fd3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf4 fd4 fd4 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Third reference with its fourth pin held at 0.4 V, then 0.9 V
* ----------------------------------------------------------------------
xpin   p1 p2 p3 p4 von   0 bias
xnp1 p1 p1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2 p2 p2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp3 p3 p3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpin p4 0 pwl(0 0.65 80u 0.65 80.1u 0.4 90u 0.4 90.1u 0.9)

.save i(vms1) i(vmf1) i(vslow) i(von) i(vpin) v(s1) v(f1)

.control
tran 20n 100u

* ----------------------------------------------------------------------
* Currents 29 us after the slow ramp ends
* ----------------------------------------------------------------------
meas tran is1  find i(vms1) at=79u
meas tran if1  find i(vmf1) at=79u
meas tran isup find i(vslow) at=79u
let ratio = is1 / if1
let ibias_ua = if1 * 1e6
let itotal_ua = -isup * 1e6

echo ratio = $&ratio
echo ibias_ua = $&ibias_ua
echo itotal_ua = $&itotal_ua

* ----------------------------------------------------------------------
* Output current over the 0.4 to 0.9 V pin range
* ----------------------------------------------------------------------
meas tran ilow  find i(vpin) at=89u
meas tran ihigh find i(vpin) at=99u
let iout_change_pct = 100 * abs(ihigh - ilow) / abs(ilow)
echo iout_change_pct = $&iout_change_pct
.endc
.end
