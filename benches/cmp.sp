* cmp.sp  Decision, delay and kickback of the comparator at 1 mV

* ----------------------------------------------------------------------
* Supplies and clock, 13 MHz, evaluation while high
* ----------------------------------------------------------------------
.param tclk = {1/13e6}
vvddd  vddd 0 {vddd}
* vdda feeds nothing here; signoff wants {vdd} in every deck run at several corners
vvdda  vdda 0 {vdd}
vclk   clks 0 pulse(0 {vddd} 10n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk   clks clk 1k

* ----------------------------------------------------------------------
* Inputs around 0.9 V: -300 mV, +1 mV, +300 mV, -1 mV, +1 mV, -1 mV
* ----------------------------------------------------------------------
.param t1 = {10n + 1*tclk - 20n}
.param t2 = {10n + 2*tclk - 20n}
.param t3 = {10n + 3*tclk - 20n}
.param t4 = {10n + 4*tclk - 20n}
.param t5 = {10n + 5*tclk - 20n}
vinp inps 0 pwl(0 0.75   {t1} 0.75   {t1+0.5n} 0.9005 {t2} 0.9005 {t2+0.5n} 1.05
+               {t3} 1.05 {t3+0.5n} 0.8995 {t4} 0.8995 {t4+0.5n} 0.9005 {t5} 0.9005 {t5+0.5n} 0.8995)
vinn inns 0 pwl(0 1.05   {t1} 1.05   {t1+0.5n} 0.8995 {t2} 0.8995 {t2+0.5n} 0.75
+               {t3} 0.75 {t3+0.5n} 0.9005 {t4} 0.9005 {t4+0.5n} 0.8995 {t5} 0.8995 {t5+0.5n} 0.9005)

* OTA output seen as 1 kohm and 1 pF
rinp inps inp 1k
rinn inns inn 1k
xcp  inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
xcn  inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1

* ----------------------------------------------------------------------
* Comparator with its buffer and wire loads
* ----------------------------------------------------------------------
xdut inp inn clk q qb vddd 0 cmp
xbq  q  0 0 vddd vddd qo  sky130_fd_sc_hd__buf_2
xbqb qb 0 0 vddd vddd qbo sky130_fd_sc_hd__buf_2
xcq  q  0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mf=1 m=1
xcqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mf=1 m=1

.save v(vddd) v(clk) v(inp) v(inn) v(inps) v(inns) v(q) v(qb)

.control
tran 20p 470n
let vsup = v(vddd)[0]
let vh   = vsup/2
let tclk = 76.923n

* ----------------------------------------------------------------------
* Levels held at the end of each reset phase
* ----------------------------------------------------------------------
let errors = 0
let k = 0
foreach want 0 1 1 0 1 0
  let ts = 10n + (k+1)*tclk - 3n
  meas tran vq find v(q) at=$&ts
  let got = vq gt vh
  if got ne $want
    let errors = errors + 1
  end
  if k eq 1
    let dec_p = got
  end
  if k eq 3
    let dec_n = got
  end
  let k = k + 1
end
let ok = (errors eq 0)

* ----------------------------------------------------------------------
* Clock edge to q edge at 1 mV
* ----------------------------------------------------------------------
let te1 = 10n + 1*tclk - 2n
let te3 = 10n + 3*tclk - 2n
meas tran tc1 when v(clk)=$&vh rise=1 td=te1
meas tran tq1 when v(q)=$&vh rise=1 td=te1
meas tran tc3 when v(clk)=$&vh rise=1 td=te3
meas tran tq3 when v(q)=$&vh fall=1 td=te3
let delay_ns = max(tq1 - tc1, tq3 - tc3) * 1e9

* ----------------------------------------------------------------------
* Kickback on the inputs during the 1 mV decision
* ----------------------------------------------------------------------
let tk = te1 + 10n
let kick = v(inp) - v(inps)
let vdiff = v(inp) - v(inn)
meas tran kp max kick from=$&te1 to=$&tk
meas tran kn min kick from=$&te1 to=$&tk
meas tran kdp max vdiff from=$&te1 to=$&tk
meas tran kdn min vdiff from=$&te1 to=$&tk
let kick_mv = max(abs(kp), abs(kn)) * 1e3
let kick_diff_mv = max(abs(kdp - 1m), abs(kdn - 1m)) * 1e3

echo delay_ns = $&delay_ns
echo dec_p = $&dec_p
echo dec_n = $&dec_n
echo ok = $&ok
echo errors = $&errors
echo kick_mv = $&kick_mv
echo kick_diff_mv = $&kick_diff_mv
.endc
.end
