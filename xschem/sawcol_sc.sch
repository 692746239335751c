v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling and offset capacitors} 0 200 0 0 0.4 0.4 {}
T {each capacitor is four 500 fF units (15.6 x 15.6 um), one instance each for the common-centroid array. 2 pF halves the sampled kT/C power against 1 pF.} 0 240 0 0 0.2 0.2 {}
T {top plate c0 on inn or inp, so each bottom-plate parasitic sits on a driven node} 0 265 0 0 0.2 0.2 {}
T {C_R, column reset level} 400 370 0 0 0.2 0.2 {}
T {C_S, column signal level} 400 570 0 0 0.2 0.2 {}
T {C_FN, offset and feedback on the INN side} 400 770 0 0 0.2 0.2 {}
T {C_FP, offset and feedback on the INP side} 400 970 0 0 0.2 0.2 {}
T {Switches} 700 200 0 0 0.4 0.4 {}
T {column-level gates for R, S and the Y short of the left plates} 700 240 0 0 0.2 0.2 {}
T {mid-level gates for everything near VCM, both sides placed alike so injection cancels} 700 265 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=r}
C {devices/ipin.sym} -300 160 0 0 {name=p10 lab=s}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=y}
C {devices/ipin.sym} -300 240 0 0 {name=p12 lab=az}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 lab=inn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 lab=lr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 100 430 0 0 {name=l4 lab=lr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 200 430 0 0 {name=l6 lab=lr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 300 430 0 0 {name=l8 lab=lr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l10 lab=ls}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 570 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 100 630 0 0 {name=l12 lab=ls}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 200 630 0 0 {name=l14 lab=ls}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 300 630 0 0 {name=l16 lab=ls}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C9 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 0 830 0 0 {name=l18 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=C10 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 100 830 0 0 {name=l20 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C11 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 200 830 0 0 {name=l22 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C12 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 300 830 0 0 {name=l24 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C13 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l26 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=C14 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l28 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C15 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 0 {name=l29 lab=inp}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l30 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C16 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l32 lab=fp}
T {R, column onto C_R} 780 340 0 0 0.2 0.2 {}
C {sawcol_tgate.sym} 800 400 0 0 {name=xr}
C {devices/lab_pin.sym} 740 380 0 0 {name=l33 lab=col}
C {devices/lab_pin.sym} 860 380 0 0 {name=l34 lab=lr}
C {devices/lab_pin.sym} 740 420 0 0 {name=l35 lab=r}
C {devices/lab_pin.sym} 800 340 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 800 460 0 0 {name=l37 lab=vss}
T {S, column onto C_S} 980 340 0 0 0.2 0.2 {}
C {sawcol_tgate.sym} 1000 400 0 0 {name=xs}
C {devices/lab_pin.sym} 940 380 0 0 {name=l38 lab=col}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l39 lab=ls}
C {devices/lab_pin.sym} 940 420 0 0 {name=l40 lab=s}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l42 lab=vss}
T {Y, left plates shorted} 1180 340 0 0 0.2 0.2 {}
C {sawcol_tgate.sym} 1200 400 0 0 {name=xy}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l43 lab=lr}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l44 lab=ls}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l47 lab=vss}
T {AZ, outp onto inn} 780 540 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 800 600 0 0 {name=xazn}
C {devices/lab_pin.sym} 740 580 0 0 {name=l48 lab=outp}
C {devices/lab_pin.sym} 860 580 0 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 740 620 0 0 {name=l50 lab=az}
C {devices/lab_pin.sym} 800 540 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 800 660 0 0 {name=l52 lab=vss}
T {AZ, outn onto inp} 980 540 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1000 600 0 0 {name=xazp}
C {devices/lab_pin.sym} 940 580 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1060 580 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 940 620 0 0 {name=l55 lab=az}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l57 lab=vss}
T {AZ late, fn onto vcm} 780 740 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 800 800 0 0 {name=xfnv}
C {devices/lab_pin.sym} 740 780 0 0 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 860 780 0 0 {name=l59 lab=fn}
C {devices/lab_pin.sym} 740 820 0 0 {name=l60 lab=az_late}
C {devices/lab_pin.sym} 800 740 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 800 860 0 0 {name=l62 lab=vss}
T {AZ late, fp onto vcm} 980 740 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1000 800 0 0 {name=xfpv}
C {devices/lab_pin.sym} 940 780 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l64 lab=fp}
C {devices/lab_pin.sym} 940 820 0 0 {name=l65 lab=az_late}
C {devices/lab_pin.sym} 1000 740 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1000 860 0 0 {name=l67 lab=vss}
T {Y, fn onto outp} 780 940 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 800 1000 0 0 {name=xfno}
C {devices/lab_pin.sym} 740 980 0 0 {name=l68 lab=outp}
C {devices/lab_pin.sym} 860 980 0 0 {name=l69 lab=fn}
C {devices/lab_pin.sym} 740 1020 0 0 {name=l70 lab=y}
C {devices/lab_pin.sym} 800 940 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l72 lab=vss}
T {Y, fp onto outn} 980 940 0 0 0.2 0.2 {}
C {sawcol_tgate_mid.sym} 1000 1000 0 0 {name=xfpo}
C {devices/lab_pin.sym} 940 980 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l74 lab=fp}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l75 lab=y}
C {devices/lab_pin.sym} 1000 940 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1000 1060 0 0 {name=l77 lab=vss}
T {AZ delay} 1400 200 0 0 0.4 0.4 {}
T {The offset capacitors must leave vcm only after both AZ shorts are off.} 1400 240 0 0 0.2 0.2 {}
T {Otherwise their injection couples through C_FN and C_FP while the shorts still conduct,} 1400 265 0 0 0.2 0.2 {}
T {and the race between the two sides spreads the offset (0.4 mV sigma without the delay).} 1400 290 0 0 0.2 0.2 {}
T {long weak pull-up into the MIM load delays the falling edge only, by 9 to 25 ns over corners} 1400 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l79 lab=az}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l80 lab=az_b}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l82 lab=az_b}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l83 lab=az}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 450 0 0 {name=C17 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l86 lab=az_b}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l89 lab=az_b}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l90 lab=az_late}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l92 lab=az_late}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l93 lab=az_b}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l95 lab=vss}
