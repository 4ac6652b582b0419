* switch.sp  On resistance of the mid-rail switch unit

* ----------------------------------------------------------------------
* Unit switch, on, with its p-well at VCM
* ----------------------------------------------------------------------
vvddd  vddd 0 {vddd}
vvdda  vdda 0 {vdd}
vvcm   vcm  0 0.9
va     a    0 0.9
vdrop  a    b1 0.01
vsense b1   b 0
xsw    a b  vddd 0 vcm vdda swtg m=1

.control
dc va 0.6 1.2 0.05
let ohms = -0.01 / i(vsense)
print v(a) ohms
meas dc unit_ohms_max max ohms
meas dc unit_ohms_min min ohms
.endc
.end
