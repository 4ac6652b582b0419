v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 1040 -80 1040 -80 -20 {}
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
B 5 -102.5 77.5 -97.5 82.5 {name=inp dir=in}
L 4 -100 80 -80 80 {}
T {inp} -75 75 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=inn dir=in}
L 4 -100 100 -80 100 {}
T {inn} -75 95 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=crossp dir=in}
L 4 -100 120 -80 120 {}
T {crossp} -75 115 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=crossn dir=in}
L 4 -100 140 -80 140 {}
T {crossn} -75 135 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=tn dir=inout}
L 4 -100 160 -80 160 {}
T {tn} -75 155 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=tp dir=inout}
L 4 -100 180 -80 180 {}
T {tp} -75 175 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=bsn dir=inout}
L 4 -100 200 -80 200 {}
T {bsn} -75 195 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=bsp dir=inout}
L 4 -100 220 -80 220 {}
T {bsp} -75 215 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=bcn dir=inout}
L 4 -100 240 -80 240 {}
T {bcn} -75 235 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=bcp dir=inout}
L 4 -100 260 -80 260 {}
T {bcp} -75 255 0 0 0.12 0.12 {}
B 5 -102.5 277.5 -97.5 282.5 {name=add dir=in}
L 4 -100 280 -80 280 {}
T {add} -75 275 0 0 0.12 0.12 {}
B 5 -102.5 297.5 -97.5 302.5 {name=addb dir=in}
L 4 -100 300 -80 300 {}
T {addb} -75 295 0 0 0.12 0.12 {}
B 5 -102.5 317.5 -97.5 322.5 {name=sub dir=in}
L 4 -100 320 -80 320 {}
T {sub} -75 315 0 0 0.12 0.12 {}
B 5 -102.5 337.5 -97.5 342.5 {name=subb dir=in}
L 4 -100 340 -80 340 {}
T {subb} -75 335 0 0 0.12 0.12 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vrefp dir=inout}
L 4 -100 360 -80 360 {}
T {vrefp} -75 355 0 0 0.12 0.12 {}
B 5 -102.5 377.5 -97.5 382.5 {name=vrefn dir=inout}
L 4 -100 380 -80 380 {}
T {vrefn} -75 375 0 0 0.12 0.12 {}
B 5 -102.5 397.5 -97.5 402.5 {name=vcm dir=inout}
L 4 -100 400 -80 400 {}
T {vcm} -75 395 0 0 0.12 0.12 {}
B 5 -102.5 417.5 -97.5 422.5 {name=ph1 dir=in}
L 4 -100 420 -80 420 {}
T {ph1} -75 415 0 0 0.12 0.12 {}
B 5 -102.5 437.5 -97.5 442.5 {name=ph1b dir=in}
L 4 -100 440 -80 440 {}
T {ph1b} -75 435 0 0 0.12 0.12 {}
B 5 -102.5 457.5 -97.5 462.5 {name=ph1e dir=in}
L 4 -100 460 -80 460 {}
T {ph1e} -75 455 0 0 0.12 0.12 {}
B 5 -102.5 477.5 -97.5 482.5 {name=ph1eb dir=in}
L 4 -100 480 -80 480 {}
T {ph1eb} -75 475 0 0 0.12 0.12 {}
B 5 -102.5 497.5 -97.5 502.5 {name=ph2 dir=in}
L 4 -100 500 -80 500 {}
T {ph2} -75 495 0 0 0.12 0.12 {}
B 5 -102.5 517.5 -97.5 522.5 {name=ph2b dir=in}
L 4 -100 520 -80 520 {}
T {ph2b} -75 515 0 0 0.12 0.12 {}
B 5 -102.5 537.5 -97.5 542.5 {name=ph2e dir=in}
L 4 -100 540 -80 540 {}
T {ph2e} -75 535 0 0 0.12 0.12 {}
B 5 -102.5 557.5 -97.5 562.5 {name=ph2eb dir=in}
L 4 -100 560 -80 560 {}
T {ph2eb} -75 555 0 0 0.12 0.12 {}
B 5 -102.5 577.5 -97.5 582.5 {name=rst dir=in}
L 4 -100 580 -80 580 {}
T {rst} -75 575 0 0 0.12 0.12 {}
B 5 -102.5 597.5 -97.5 602.5 {name=rstb dir=in}
L 4 -100 600 -80 600 {}
T {rstb} -75 595 0 0 0.12 0.12 {}
B 5 -102.5 617.5 -97.5 622.5 {name=trima0 dir=in}
L 4 -100 620 -80 620 {}
T {trima0} -75 615 0 0 0.12 0.12 {}
B 5 -102.5 637.5 -97.5 642.5 {name=trima1 dir=in}
L 4 -100 640 -80 640 {}
T {trima1} -75 635 0 0 0.12 0.12 {}
B 5 -102.5 657.5 -97.5 662.5 {name=trima2 dir=in}
L 4 -100 660 -80 660 {}
T {trima2} -75 655 0 0 0.12 0.12 {}
B 5 -102.5 677.5 -97.5 682.5 {name=trima3 dir=in}
L 4 -100 680 -80 680 {}
T {trima3} -75 675 0 0 0.12 0.12 {}
B 5 -102.5 697.5 -97.5 702.5 {name=trima4 dir=in}
L 4 -100 700 -80 700 {}
T {trima4} -75 695 0 0 0.12 0.12 {}
B 5 -102.5 717.5 -97.5 722.5 {name=trimab0 dir=in}
L 4 -100 720 -80 720 {}
T {trimab0} -75 715 0 0 0.12 0.12 {}
B 5 -102.5 737.5 -97.5 742.5 {name=trimab1 dir=in}
L 4 -100 740 -80 740 {}
T {trimab1} -75 735 0 0 0.12 0.12 {}
B 5 -102.5 757.5 -97.5 762.5 {name=trimab2 dir=in}
L 4 -100 760 -80 760 {}
T {trimab2} -75 755 0 0 0.12 0.12 {}
B 5 -102.5 777.5 -97.5 782.5 {name=trimab3 dir=in}
L 4 -100 780 -80 780 {}
T {trimab3} -75 775 0 0 0.12 0.12 {}
B 5 -102.5 797.5 -97.5 802.5 {name=trimab4 dir=in}
L 4 -100 800 -80 800 {}
T {trimab4} -75 795 0 0 0.12 0.12 {}
B 5 -102.5 817.5 -97.5 822.5 {name=trimc0 dir=in}
L 4 -100 820 -80 820 {}
T {trimc0} -75 815 0 0 0.12 0.12 {}
B 5 -102.5 837.5 -97.5 842.5 {name=trimc1 dir=in}
L 4 -100 840 -80 840 {}
T {trimc1} -75 835 0 0 0.12 0.12 {}
B 5 -102.5 857.5 -97.5 862.5 {name=trimc2 dir=in}
L 4 -100 860 -80 860 {}
T {trimc2} -75 855 0 0 0.12 0.12 {}
B 5 -102.5 877.5 -97.5 882.5 {name=trimc3 dir=in}
L 4 -100 880 -80 880 {}
T {trimc3} -75 875 0 0 0.12 0.12 {}
B 5 -102.5 897.5 -97.5 902.5 {name=trimc4 dir=in}
L 4 -100 900 -80 900 {}
T {trimc4} -75 895 0 0 0.12 0.12 {}
B 5 -102.5 917.5 -97.5 922.5 {name=trimcb0 dir=in}
L 4 -100 920 -80 920 {}
T {trimcb0} -75 915 0 0 0.12 0.12 {}
B 5 -102.5 937.5 -97.5 942.5 {name=trimcb1 dir=in}
L 4 -100 940 -80 940 {}
T {trimcb1} -75 935 0 0 0.12 0.12 {}
B 5 -102.5 957.5 -97.5 962.5 {name=trimcb2 dir=in}
L 4 -100 960 -80 960 {}
T {trimcb2} -75 955 0 0 0.12 0.12 {}
B 5 -102.5 977.5 -97.5 982.5 {name=trimcb3 dir=in}
L 4 -100 980 -80 980 {}
T {trimcb3} -75 975 0 0 0.12 0.12 {}
B 5 -102.5 997.5 -97.5 1002.5 {name=trimcb4 dir=in}
L 4 -100 1000 -80 1000 {}
T {trimcb4} -75 995 0 0 0.12 0.12 {}
B 5 -102.5 1017.5 -97.5 1022.5 {name=vdda dir=inout}
L 4 -100 1020 -80 1020 {}
T {vdda} -75 1015 0 0 0.12 0.12 {}
T {@symname} 0 -15 0 0 0.25 0.25 {}
T {@name} 0 5 0 0 0.25 0.25 {}
