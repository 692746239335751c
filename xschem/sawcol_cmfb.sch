v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense capacitors} 0 240 0 0 0.4 0.4 {}
T {about 207 fF a side (10 x 10 um), within the 0.2 pF output budget} 0 280 0 0 0.2 0.2 {}
T {and about ten times the OTA gate load on cmc, so the sensed error reaches cmc nearly whole} 0 305 0 0 0.2 0.2 {}
T {top plate c0 on cmc, so the bottom-plate parasitic loads the outputs instead} 0 330 0 0 0.2 0.2 {}
T {Refresh capacitors} 0 540 0 0 0.4 0.4 {}
T {about 97 fF (6.8 x 6.8 um), each refresh closes about a third of the error; larger refresh capacitors also dilute the switch charge} 0 580 0 0 0.2 0.2 {}
T {top plates (rpt, rnt) go to cmref or cmc, bottom plates (rpb, rnb) to vcm or the outputs} 0 605 0 0 0.2 0.2 {}
T {Refresh switches} 600 240 0 0 0.4 0.4 {}
T {mid-level gates, because cmc and cmref lie anywhere from 0.3 V to vdd - 0.3 V} 600 280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -300 40 0 0 {name=p6 lab=cmref}
C {devices/opin.sym} -300 80 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -300 120 0 0 {name=p8 lab=c1}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=c2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 lab=cmc}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l3 lab=cmc}
C {devices/lab_pin.sym} 200 430 0 0 {name=l4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C3 model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l5 lab=rpt}
C {devices/lab_pin.sym} 0 730 0 0 {name=l6 lab=rpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=C4 model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l7 lab=rnt}
C {devices/lab_pin.sym} 200 730 0 0 {name=l8 lab=rnb}
T {C1, rpb onto vcm} 780 340 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 800 400 0 0 {name=xpbv}
C {devices/lab_pin.sym} 740 380 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 860 380 0 0 {name=l10 lab=rpb}
C {devices/lab_pin.sym} 740 420 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} 800 340 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 800 460 0 0 {name=l13 lab=vss}
T {C1, rpt onto cmref} 980 340 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1000 400 0 0 {name=xptr}
C {devices/lab_pin.sym} 940 380 0 0 {name=l14 lab=cmref}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l15 lab=rpt}
C {devices/lab_pin.sym} 940 420 0 0 {name=l16 lab=c1}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l18 lab=vss}
T {C1, rnb onto vcm} 1180 340 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1200 400 0 0 {name=xnbv}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l20 lab=rnb}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l21 lab=c1}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l23 lab=vss}
T {C1, rnt onto cmref} 1380 340 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1400 400 0 0 {name=xntr}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l24 lab=cmref}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l25 lab=rnt}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l26 lab=c1}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l28 lab=vss}
T {C2, rpb onto outp} 780 540 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 800 600 0 0 {name=xpbo}
C {devices/lab_pin.sym} 740 580 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 860 580 0 0 {name=l30 lab=rpb}
C {devices/lab_pin.sym} 740 620 0 0 {name=l31 lab=c2}
C {devices/lab_pin.sym} 800 540 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 800 660 0 0 {name=l33 lab=vss}
T {C2, rpt onto cmc} 980 540 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1000 600 0 0 {name=xptc}
C {devices/lab_pin.sym} 940 580 0 0 {name=l34 lab=cmc}
C {devices/lab_pin.sym} 1060 580 0 0 {name=l35 lab=rpt}
C {devices/lab_pin.sym} 940 620 0 0 {name=l36 lab=c2}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l38 lab=vss}
T {C2, rnb onto outn} 1180 540 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1200 600 0 0 {name=xnbo}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l40 lab=rnb}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l41 lab=c2}
C {devices/lab_pin.sym} 1200 540 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1200 660 0 0 {name=l43 lab=vss}
T {C2, rnt onto cmc} 1380 540 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1400 600 0 0 {name=xntc}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l44 lab=cmc}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l45 lab=rnt}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l46 lab=c2}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l48 lab=vss}
