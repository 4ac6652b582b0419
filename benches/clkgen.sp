* clkgen.sp  Phase timing, edges and current of clkgen

* ----------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------
.param tclk = {1/13e6}
vvddd  vddd 0 {vddd}
* vdda feeds nothing here; signoff wants {vdd} in every deck run at several corners
vvdda  vdda 0 {vdd}
vclk   clks 0 pulse(0 {vddd} 10n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk   clks clk 1k

* ----------------------------------------------------------------------
* Generator and its switch-gate loads
* ----------------------------------------------------------------------
xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk vddd 0 clkgen

* Switch-gate loads as MIM stand-ins, C = 2 fF/um2 x (w + 0.15 um)^2
xc1  ph1    0 sky130_fd_pr__cap_mim_m3_1 w=14   l=14   mf=1 m=1
xc2  ph1b   0 sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5 mf=1 m=1
xc3  ph1e   0 sky130_fd_pr__cap_mim_m3_1 w=14   l=14   mf=1 m=1
xc4  ph1eb  0 sky130_fd_pr__cap_mim_m3_1 w=37.3 l=37.3 mf=1 m=1
xc5  ph2    0 sky130_fd_pr__cap_mim_m3_1 w=14   l=14   mf=1 m=1
xc6  ph2b   0 sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5 mf=1 m=1
xc7  ph2e   0 sky130_fd_pr__cap_mim_m3_1 w=14   l=14   mf=1 m=1
xc8  ph2eb  0 sky130_fd_pr__cap_mim_m3_1 w=37.3 l=37.3 mf=1 m=1
xc9  cmpclk 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 mf=1 m=1

.save v(vddd) v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(cmpclk) i(vvddd)

.control
tran 50p 170n
let vsup = v(vddd)[0]
let tclk = 76.923n
let vh  = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* ----------------------------------------------------------------------
* Second cycle, clk rising at 86.9 ns
* ----------------------------------------------------------------------
let t0 = 10n + tclk - 5n
let tm = 10n + 1.5*tclk - 5n
meas tran t2f   when v(ph2)=$&vh   fall=1 td=t0
meas tran t2ef  when v(ph2e)=$&vh  fall=1 td=t0
meas tran t1r   when v(ph1)=$&vh   rise=1 td=t0
meas tran t1er  when v(ph1e)=$&vh  rise=1 td=t0
meas tran tcr   when v(cmpclk)=$&vh rise=1 td=t0
meas tran t1f   when v(ph1)=$&vh   fall=1 td=tm
meas tran t1ef  when v(ph1e)=$&vh  fall=1 td=tm
meas tran t2r   when v(ph2)=$&vh   rise=1 td=tm
meas tran t2er  when v(ph2e)=$&vh  rise=1 td=tm
meas tran tcf   when v(cmpclk)=$&vh fall=1 td=tm

let gap1 = min(t1r, t1er) - max(t2f, t2ef)
let gap2 = min(t2r, t2er) - max(t1f, t1ef)
let nonoverlap_ns = min(gap1, gap2) * 1e9
let early1_ns = (t1f - t1ef) * 1e9
let early2_ns = (t2f - t2ef) * 1e9
let cmp_rise_ns = (tcr - t2ef) * 1e9
let cmp_lead_ns = (t2er - tcf) * 1e9
let align_ns = max(abs(t1er - t1r), abs(t2er - t2r)) * 1e9

* ----------------------------------------------------------------------
* Complement skew and 10-90 edges of the eight phases
* ----------------------------------------------------------------------
let skew = 0
let slow = 0
foreach n ph1 ph1e ph2 ph2e
  meas tran ta when v($n)=$&vh rise=1 td=t0
  meas tran tb when v({$n}b)=$&vh fall=1 td=t0
  let skew = max(skew, abs(ta - tb))
  meas tran ta when v($n)=$&vh fall=1 td=t0
  meas tran tb when v({$n}b)=$&vh rise=1 td=t0
  let skew = max(skew, abs(ta - tb))
end
foreach n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
  meas tran tr trig v($n) val=$&vlo rise=1 td=t0 targ v($n) val=$&vhi rise=1 td=t0
  meas tran tf trig v($n) val=$&vhi fall=1 td=t0 targ v($n) val=$&vlo fall=1 td=t0
  let slow = max(slow, max(tr, tf))
end
let skew_ns = skew * 1e9
let rise_ns = slow * 1e9

* ----------------------------------------------------------------------
* Supply current over one period
* ----------------------------------------------------------------------
let t1 = t0 + tclk
meas tran iavg avg i(vvddd) from=t0 to=$&t1
let idd_ua = -iavg * 1e6

echo nonoverlap_ns = $&nonoverlap_ns
echo early1_ns = $&early1_ns
echo early2_ns = $&early2_ns
echo skew_ns = $&skew_ns
echo rise_ns = $&rise_ns
echo cmp_rise_ns = $&cmp_rise_ns
echo cmp_lead_ns = $&cmp_lead_ns
echo align_ns = $&align_ns
echo idd_ua = $&idd_ua
.endc
.end
