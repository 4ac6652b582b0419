* ota_loop_tran.sp  Step and switched runs of ota1 in its phase-2 load

* The transient deck of bench ota_loop. It holds only these two fixtures,
* because a transient evaluates every device of its deck.

* ----------------------------------------------------------------------
* ota1, phase 2, DAC-like step
* ----------------------------------------------------------------------
* phase-2 step, 0.27 V on each Cdac plate
vstp  s_stp 0 pwl(0 0.9 20n 0.9 20.5n 1.17)
vstn  s_stn 0 pwl(0 0.9 20n 0.9 20.5n 0.63)
xa_s  a_s_sp a_s_sn a_s_gp a_s_gn a_s_op a_s_on lo hi hi lo vcmsrc vdda 0 dut1
xla_s a_s_op a_s_on a_s_sp a_s_sn hi lo vfar vdda 0 s_stp s_stn int2s

* ----------------------------------------------------------------------
* ota1 with running clocks, phase-2 load
* ----------------------------------------------------------------------
* The holds stay, but at 1 GOhm they are a thousand times weaker than the
* refresh capacitors, so any error in them shows up as drift.
* 13 MHz, ph1 in the first half, about 1 ns of non-overlap on each edge
.param tclk=76.923n
vph1   t_ph1  0 pulse(0 {vddd} 1n   0.5n 0.5n 36.46n {tclk})
vph1b  t_ph1b 0 pulse({vddd} 0 1n   0.5n 0.5n 36.46n {tclk})
vph2   t_ph2  0 pulse(0 {vddd} 39.46n 0.5n 0.5n 36.46n {tclk})
vph2b  t_ph2b 0 pulse({vddd} 0 39.46n 0.5n 0.5n 36.46n {tclk})
xt    t_sp t_sn t_gp t_gn t_op t_on t_ph1 t_ph1b t_ph2 t_ph2b vcmsrc vdda 0 dut1
xlt   t_op t_on t_sp t_sn hi lo vfar vdda 0 int2a
.control
save a_s_op a_s_on
save xt.xo.o1p xt.xo.ngp @m.xt.xo.xmpo1.msky130_fd_pr__pfet_01v8[id] v.xt.vsup#branch
* closed-loop settling of the phase-2 fixture to 0.1 % of the step
tran 10p 60n 0 20p
let sd = v(a_s_op) - v(a_s_on)
meas tran sd_end find sd at=60n
meas tran sd_start find sd at=20n
let serr = abs(sd - sd_end) - 1e-3 * abs(sd_end - sd_start)
meas tran sd_last when serr=0 fall=last
let settle2_ns = (sd_last - 20.25n) * 1e9
echo "settle2_ns = $&settle2_ns"

* switched steady state, averaged over the last of 40 clock cycles
tran 1n 3.077u 2.9u
let ls = v(xt.xo.o1p) - v(xt.xo.ngp)
let iq = @m.xt.xo.xmpo1.msky130_fd_pr__pfet_01v8[id]
let idd = i(v.xt.vsup)
meas tran ls_tran avg ls from=3.0u to=3.077u
meas tran iq_tran avg iq from=3.0u to=3.077u
meas tran idd_tran avg idd from=3.0u to=3.077u
let ls_tran_mv = 1e3 * ls_tran
let iq_out_ua = 1e6 * iq_tran
let idd_ua = 1e6 * idd_tran

echo "ls_tran_mv = $&ls_tran_mv"
echo "iq_out_ua = $&iq_out_ua"
echo "idd_ua = $&idd_ua"
.endc
