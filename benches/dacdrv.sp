* dacdrv.sp  Truth table, delay, skew and edges of the DAC drivers

* ----------------------------------------------------------------------
* Supplies, phase 1 and decisions
* ----------------------------------------------------------------------
.param tclk = {1/13e6}
vvddd  vddd 0 {vddd}
* vdda feeds nothing here; signoff wants {vdd} in every deck run at several corners
vvdda  vdda 0 {vdd}
vph1   ph1s 0 pulse(0 {vddd} 10n 0.5n 0.5n {tclk/2-3n} {tclk})
rph1   ph1s ph1 1k

* decisions change 2 ns before ph1 rises, as the comparator latch does
* cycle  0  1  2  3
* di     1  0  1  0
* dq     0  1  1  0
.param ta = {8n + tclk}
.param tb = {8n + 2*tclk}
.param tc = {8n + 3*tclk}
vdi    dis 0 pwl(0 {vddd} {ta} {vddd} {ta+0.5n} 0 {tb} 0 {tb+0.5n} {vddd} {tc} {vddd} {tc+0.5n} 0)
vdq    dqs 0 pwl(0 0 {ta} 0 {ta+0.5n} {vddd} {tc} {vddd} {tc+0.5n} 0)
rdi    dis di 1k
rdq    dqs dq 1k

* ----------------------------------------------------------------------
* Drivers with the switch-gate loads of the DAC
* ----------------------------------------------------------------------
xdut di dq ph1 pi pib ni nib pq pqb nq nqb vddd 0 dacdrv

* MIM stand-ins, C = 2 fF/um2 x (w + 0.15 um)^2
xc1 pi  0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xc2 pib 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 mf=1 m=1
xc3 ni  0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xc4 nib 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 mf=1 m=1
xc5 pq  0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xc6 pqb 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 mf=1 m=1
xc7 nq  0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xc8 nqb 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 mf=1 m=1

.save v(vddd) v(ph1) v(pi) v(pib) v(ni) v(nib) v(pq) v(pqb) v(nq) v(nqb) i(vvddd)

.control
tran 50p 320n
let vsup = v(vddd)[0]
let vh   = vsup/2
let vlo  = 0.1*vsup
let vhi  = 0.9*vsup
let tclk = 76.923n
compose div values 1 0 1 0
compose dqv values 0 1 1 0

* ----------------------------------------------------------------------
* Levels in the middle of phase 1 and of phase 2
* ----------------------------------------------------------------------
let errors = 0
let k = 0
while k lt 4
  let t1 = 10n + k*tclk + 18n
  let t2 = 10n + k*tclk + 57n
  let d1 = div[k]
  let d2 = dqv[k]
  let wv = vector(4)
  let wv[0] = d1
  let wv[1] = 1 - d1
  let wv[2] = d2
  let wv[3] = 1 - d2
  let j = 0
  foreach n pi ni pq nq
    meas tran a1 find v($n) at=$&t1
    meas tran b1 find v({$n}b) at=$&t1
    meas tran a2 find v($n) at=$&t2
    meas tran b2 find v({$n}b) at=$&t2
    let want = wv[j]
    let errors = errors + ((a1 gt vh) ne want) + ((b1 gt vh) eq want)
    let errors = errors + (a2 gt vh) + (b2 lt vh)
    let j = j + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------
* ph1 to output delay, complement skew and 10-90 edges, cycle 0 for pi and nq, cycle 1 for ni and pq
* ----------------------------------------------------------------------
let tmid = 10n + 0.25*tclk
let ton  = 5n
let ton1 = 5n + tclk
let dly  = 0
let slow = 0
let skew = 0
meas tran tpr  when v(ph1)=$&vh rise=1 td=ton
meas tran tpf  when v(ph1)=$&vh fall=1 td=ton
meas tran tpr1 when v(ph1)=$&vh rise=1 td=ton1
meas tran tpf1 when v(ph1)=$&vh fall=1 td=ton1
foreach n pi nq
  meas tran tr when v($n)=$&vh rise=1 td=ton
  meas tran tf when v($n)=$&vh fall=1 td=ton
  meas tran sr when v({$n}b)=$&vh fall=1 td=ton
  meas tran sf when v({$n}b)=$&vh rise=1 td=ton
  let skew = max(skew, max(abs(sr - tr), abs(sf - tf)))
  let dly = max(dly, max(tr - tpr, tf - tpf))
  meas tran er trig v($n) val=$&vlo rise=1 td=ton targ v($n) val=$&vhi rise=1 td=ton
  meas tran ef trig v($n) val=$&vhi fall=1 td=ton targ v($n) val=$&vlo fall=1 td=ton
  meas tran gr trig v({$n}b) val=$&vlo rise=1 td=ton targ v({$n}b) val=$&vhi rise=1 td=ton
  meas tran gf trig v({$n}b) val=$&vhi fall=1 td=ton targ v({$n}b) val=$&vlo fall=1 td=ton
  let slow = max(slow, max(max(er, ef), max(gr, gf)))
end
foreach n ni pq
  meas tran tr when v($n)=$&vh rise=1 td=ton1
  meas tran tf when v($n)=$&vh fall=1 td=ton1
  meas tran sr when v({$n}b)=$&vh fall=1 td=ton1
  meas tran sf when v({$n}b)=$&vh rise=1 td=ton1
  let skew = max(skew, max(abs(sr - tr), abs(sf - tf)))
  let dly = max(dly, max(tr - tpr1, tf - tpf1))
  meas tran er trig v($n) val=$&vlo rise=1 td=ton1 targ v($n) val=$&vhi rise=1 td=ton1
  meas tran ef trig v($n) val=$&vhi fall=1 td=ton1 targ v($n) val=$&vlo fall=1 td=ton1
  meas tran gr trig v({$n}b) val=$&vlo rise=1 td=ton1 targ v({$n}b) val=$&vhi rise=1 td=ton1
  meas tran gf trig v({$n}b) val=$&vhi fall=1 td=ton1 targ v({$n}b) val=$&vlo fall=1 td=ton1
  let slow = max(slow, max(max(er, ef), max(gr, gf)))
end
let delay_ns = dly * 1e9
let rise_ns  = slow * 1e9
let skew_ns  = skew * 1e9

* ----------------------------------------------------------------------
* Supply current over two periods
* ----------------------------------------------------------------------
let tend = 5n + 2*tclk
meas tran iavg avg i(vvddd) from=$&ton to=$&tend
let idd_ua = -iavg * 1e6

echo delay_ns = $&delay_ns
echo rise_ns = $&rise_ns
echo skew_ns = $&skew_ns
echo errors = $&errors
echo idd_ua = $&idd_ua
.endc
.end
