v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 600 -80 600 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sn dir=inout}
L 4 -100 0 -80 0 {}
T {sn} -75 -5 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sp dir=inout}
L 4 -100 20 -80 20 {}
T {sp} -75 15 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 4 -100 40 -80 40 {}
T {outp} -75 35 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=inout}
L 4 -100 60 -80 60 {}
T {outn} -75 55 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gp dir=in}
L 4 -100 80 -80 80 {}
T {gp} -75 75 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=gn dir=in}
L 4 -100 100 -80 100 {}
T {gn} -75 95 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=crossp dir=in}
L 4 -100 120 -80 120 {}
T {crossp} -75 115 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=crossn dir=in}
L 4 -100 140 -80 140 {}
T {crossn} -75 135 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=add1 dir=in}
L 4 -100 160 -80 160 {}
T {add1} -75 155 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=add1b dir=in}
L 4 -100 180 -80 180 {}
T {add1b} -75 175 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=sub1 dir=in}
L 4 -100 200 -80 200 {}
T {sub1} -75 195 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=sub1b dir=in}
L 4 -100 220 -80 220 {}
T {sub1b} -75 215 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=add2 dir=in}
L 4 -100 240 -80 240 {}
T {add2} -75 235 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=add2b dir=in}
L 4 -100 260 -80 260 {}
T {add2b} -75 255 0 0 0.12 0.12 {}
B 5 -102.5 277.5 -97.5 282.5 {name=sub2 dir=in}
L 4 -100 280 -80 280 {}
T {sub2} -75 275 0 0 0.12 0.12 {}
B 5 -102.5 297.5 -97.5 302.5 {name=sub2b dir=in}
L 4 -100 300 -80 300 {}
T {sub2b} -75 295 0 0 0.12 0.12 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vrefp dir=inout}
L 4 -100 320 -80 320 {}
T {vrefp} -75 315 0 0 0.12 0.12 {}
B 5 -102.5 337.5 -97.5 342.5 {name=vrefn dir=inout}
L 4 -100 340 -80 340 {}
T {vrefn} -75 335 0 0 0.12 0.12 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vcm dir=inout}
L 4 -100 360 -80 360 {}
T {vcm} -75 355 0 0 0.12 0.12 {}
B 5 -102.5 377.5 -97.5 382.5 {name=ph1 dir=in}
L 4 -100 380 -80 380 {}
T {ph1} -75 375 0 0 0.12 0.12 {}
B 5 -102.5 397.5 -97.5 402.5 {name=ph1b dir=in}
L 4 -100 400 -80 400 {}
T {ph1b} -75 395 0 0 0.12 0.12 {}
B 5 -102.5 417.5 -97.5 422.5 {name=ph1e dir=in}
L 4 -100 420 -80 420 {}
T {ph1e} -75 415 0 0 0.12 0.12 {}
B 5 -102.5 437.5 -97.5 442.5 {name=ph1eb dir=in}
L 4 -100 440 -80 440 {}
T {ph1eb} -75 435 0 0 0.12 0.12 {}
B 5 -102.5 457.5 -97.5 462.5 {name=ph2 dir=in}
L 4 -100 460 -80 460 {}
T {ph2} -75 455 0 0 0.12 0.12 {}
B 5 -102.5 477.5 -97.5 482.5 {name=ph2b dir=in}
L 4 -100 480 -80 480 {}
T {ph2b} -75 475 0 0 0.12 0.12 {}
B 5 -102.5 497.5 -97.5 502.5 {name=ph2e dir=in}
L 4 -100 500 -80 500 {}
T {ph2e} -75 495 0 0 0.12 0.12 {}
B 5 -102.5 517.5 -97.5 522.5 {name=ph2eb dir=in}
L 4 -100 520 -80 520 {}
T {ph2eb} -75 515 0 0 0.12 0.12 {}
B 5 -102.5 537.5 -97.5 542.5 {name=rst dir=in}
L 4 -100 540 -80 540 {}
T {rst} -75 535 0 0 0.12 0.12 {}
B 5 -102.5 557.5 -97.5 562.5 {name=rstb dir=in}
L 4 -100 560 -80 560 {}
T {rstb} -75 555 0 0 0.12 0.12 {}
B 5 -102.5 577.5 -97.5 582.5 {name=vdda dir=inout}
L 4 -100 580 -80 580 {}
T {vdda} -75 575 0 0 0.12 0.12 {}
T {@symname} 0 -15 0 0 0.25 0.25 {}
T {@name} 0 5 0 0 0.25 0.25 {}
