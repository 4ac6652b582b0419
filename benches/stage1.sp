* stage1.sp  First complex stage with its decisions held; its load is in
*            stage1_load.sp or stage1_next.sp

* ----------------------------------------------------------------------
* Test conditions, stimuli off by default; period, start and the
* reference levels come from the command bench
* ----------------------------------------------------------------------
.param fimage   = 3.25e6
.param fripple  = 4.55e6
.param amp_img  = 0
.param amp_diff = 0
.param amp_vdd  = 0
.param tstim    = {start+6*period}

* A dip of the VCM source by vdip over ndip cycles from tdip, such as a
* second stage at its rails draws through the VCM pin; none by default
.param vdip     = 0
.param ndip     = 4
.param tdip     = {start+16*period}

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
vsvcm  svcm  0 pwl(0 {vcm} {tdip} {vcm} {tdip+1n} {vcm-vdip} {tdip+ndip*period} {vcm-vdip} {tdip+ndip*period+1n} {vcm})
rrefp  srefp vrefp 1k
rrefn  srefn vrefn 1k
rvcm   svcm  vcm   1k

* ----------------------------------------------------------------------
* Phases, reset and DAC gates, driven as clkgen and dacdrv drive them
* ----------------------------------------------------------------------
* Instants are VDDD/2 crossings, measured from the start of each CLK edge
* (start + k*period/2, 0.5 ns ramps). Every value is the least favourable
* one that benches clkgen and dacdrv give over tt, ss_cold and ff_hot, or
* the largest on-resistance of the final inverters (design notes 9.11).
.param tlate    = 1.8n     $ CLK to late phase falling; clkgen at ss_cold 1.70 and 1.82 ns
.param tlead    = 0.72n    $ early phase ahead of its late phase; early1_ns, early2_ns 0.72 ns at ss_cold
.param tgap     = 2.7n     $ non-overlap; nonoverlap_ns 2.66 ns at ss_cold, 1.58 tt, 1.19 ff_hot
.param tskew    = 0.06n    $ complement behind its phase; skew_ns 0.061 ns at tt
.param tedge    = 0.4n     $ ramp, 0.32 ns from 10 to 90 %; rise_ns 0.315 ns at ss_cold
.param tdac     = 0.45n    $ ph1 to DAC gate; dacdrv delay_ns 0.44 ns at ss_cold
.param tdacskew = 0.07n    $ DAC complement behind its gate; skew_ns 0.071 ns at ss_cold
.param tdacedge = 0.35n    $ ramp, 0.28 ns from 10 to 90 %; rise_ns 0.272 ns at ss_cold
.param rphase   = 161      $ ph1 ph1e ph2 ph2e: 24 um pfet at ss_cold, 50 mV (6 um nfet 111 ohm)
.param rphaseb  = 24       $ ph1b ph2b: 160 um pfet at ss_cold (60 um nfet 11 ohm)
.param rphaseeb = 21.4     $ ph1eb ph2eb: 180 um pfet at ss_cold (70 um nfet 9.4 ohm)
.param rgate    = 996      $ pi ni pq nq: 4 um pfet at ss_cold (1.5 um nfet 464 ohm)
.param rgateb   = 161      $ pib nib pqb nqb: 24 um pfet at ss_cold (8 um nfet 84 ohm)

* The clock stops in phase 2 after ncycles cycles, and the I decision
* turns to V_I = -1 at the phase 1 of cycle nflip. Both stay far beyond
* any record unless a bench alters them; nflip takes effect only below
* ncycles. A pulse count of 0 would mean an endless train.
.param ncycles  = 1000000
.param nflip    = 1000000

* phase 1 high from tlate+tgap to period/2+tlate, phase 2 high from
* period/2+tlate+tgap to period+tlate; early phases fall tlead sooner
vsph1   sph1   0 pulse(0 {vddd} {start+tlate+tgap-tedge/2} {tedge} {tedge} {period/2-tgap-tedge} {period} {ncycles})
vsph1e  sph1e  0 pulse(0 {vddd} {start+tlate+tgap-tedge/2} {tedge} {tedge} {period/2-tgap-tlead-tedge} {period} {ncycles})
vsph1b  sph1b  0 pulse({vddd} 0 {start+tlate+tgap+tskew-tedge/2} {tedge} {tedge} {period/2-tgap-tedge} {period} {ncycles})
vsph1eb sph1eb 0 pulse({vddd} 0 {start+tlate+tgap+tskew-tedge/2} {tedge} {tedge} {period/2-tgap-tlead-tedge} {period} {ncycles})
vsph2   sph2   0 pulse({vddd} 0 {start+tlate-tedge/2} {tedge} {tedge} {period/2+tgap-tedge} {period} {ncycles})
vsph2e  sph2e  0 pulse({vddd} 0 {start+tlate-tlead-tedge/2} {tedge} {tedge} {period/2+tgap+tlead-tedge} {period} {ncycles})
vsph2b  sph2b  0 pulse(0 {vddd} {start+tlate+tskew-tedge/2} {tedge} {tedge} {period/2+tgap-tedge} {period} {ncycles})
vsph2eb sph2eb 0 pulse(0 {vddd} {start+tlate-tlead+tskew-tedge/2} {tedge} {tedge} {period/2+tgap+tlead-tedge} {period} {ncycles})
rph1    sph1   ph1   {rphase}
rph1e   sph1e  ph1e  {rphase}
rph1b   sph1b  ph1b  {rphaseb}
rph1eb  sph1eb ph1eb {rphaseeb}
rph2    sph2   ph2   {rphase}
rph2e   sph2e  ph2e  {rphase}
rph2b   sph2b  ph2b  {rphaseb}
rph2eb  sph2eb ph2eb {rphaseeb}

vsrst  srst  0 pwl(0 {vddd} {start+2*period} {vddd} {start+2*period+0.5n} 0)
rrst   srst  rst 1k

* DAC gates follow ph1 with the held decisions: V_I = +1 (pi) before
* cycle nflip and -1 (ni) from it, V_Q = -1 (nq) throughout
.param tgate = {start+tlate+tgap+tdac-tdacedge/2}
.param wgate = {period/2-tgap-tdacedge}
vspi   spi   0 pulse(0 {vddd} {tgate} {tdacedge} {tdacedge} {wgate} {period} {min(nflip,ncycles)})
vspib  spib  0 pulse({vddd} 0 {tgate+tdacskew} {tdacedge} {tdacedge} {wgate} {period} {min(nflip,ncycles)})
vsni   sni   0 pulse(0 {vddd} {tgate+nflip*period} {tdacedge} {tdacedge} {wgate} {period} {max(ncycles-nflip,1)})
vsnib  snib  0 pulse({vddd} 0 {tgate+nflip*period+tdacskew} {tdacedge} {tdacedge} {wgate} {period} {max(ncycles-nflip,1)})
vspq   spq   0 0
vspqb  spqb  0 {vddd}
vsnq   snq   0 pulse(0 {vddd} {tgate} {tdacedge} {tdacedge} {wgate} {period} {ncycles})
vsnqb  snqb  0 pulse({vddd} 0 {tgate+tdacskew} {tdacedge} {tdacedge} {wgate} {period} {ncycles})
rpi    spi   pi   {rgate}
rpib   spib  pib  {rgateb}
rni    sni   ni   {rgate}
rnib   snib  nib  {rgateb}
rpq    spq   pq   {rgate}
rpqb   spqb  pqb  {rgateb}
rnq    snq   nq   {rgate}
rnqb   snqb  nqb  {rgateb}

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
* First stage and its bias
* ----------------------------------------------------------------------
xbias ib1 ib2 ib3 ib4 vdda 0 bias
xs1   i1p i1n q1p q1n inip inin inqp inqn vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ ta0 ta1 ta2 ta3 ta4 tc0 tc1 tc2 tc3 tc4 rst ib1 ib2 vdda vddd 0 stage1
