* ota_loop_stack.sp  Output stack of ota1 and ota2 at the swing limits

* The DC deck of bench ota_loop. Each amplifier sits in the fixture of
* benches/ota_loop_fixtures.sp with its outputs 0.6 V apart.

* A DC servo at the inputs holds outp - outn at 0.6 V with the input common
* mode at 0.9 V, so each output sits 0.3 V from the common mode. Resistive
* feedback would let the input common mode follow the outputs, and the
* operating point then falls into the state with both outputs at ground.
be_p   e_sp 0 v = 0.9 - (v(e_op) - v(e_on) - 0.6) / 2
be_n   e_sn 0 v = 0.9 + (v(e_op) - v(e_on) - 0.6) / 2
xe     e_sp e_sn e_gp e_gn e_op e_on lo hi hi lo vcmsrc vdda 0 dut1
bf_p   f_sp 0 v = 0.9 - (v(f_op) - v(f_on) - 0.6) / 2
bf_n   f_sn 0 v = 0.9 + (v(f_op) - v(f_on) - 0.6) / 2
xf     f_sp f_sn f_gp f_gn f_op f_on lo hi hi lo vcmsrc vdda 0 dut2
.control
save e_op e_on f_op f_on
save @m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds] @m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds] @m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
op

* output stack margin: Vds - Vdsat of MPO1 and MNO2 with outp - outn at
* 0.6 V around the common mode the CMFB sets (outp near 1.2 V, outn near
* 0.6 V), the smallest of the four over ota1 and ota2
let mp1 = abs(@m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat])
let mn1 = @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] - @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
let mp2 = abs(@m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat])
let mn2 = @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
let swing1_mv = 1e3 * (v(e_op) - v(e_on))
let out_headroom_mv = 1e3 * min(min(mp1, mn1), min(mp2, mn2))
echo "swing1_mv = $&swing1_mv"
echo "out_headroom_mv = $&out_headroom_mv"
.endc
