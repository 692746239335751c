v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sawcol_ota: folded cascode with class-AB output} -400 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=cmref}
C {devices/iopin.sym} -400 -480 0 0 {name=p9 lab=ibn}
C {devices/iopin.sym} -400 -440 0 0 {name=p10 lab=ibp}

T {ibp diode, two 3 um fingers at L 12, the unit of MPS, MANS and MCNS. A unit this large keeps the spread of the replica current, and so of the quiescent current, near 5.5% in fast mode and 10% in slow mode, and its source-gate voltage gives MBPC 60 mV of margin at ff, 85 C in slow mode} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MBP L=12 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=ibp}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l3 lab=ibpx}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}

T {fixed share of the folding source, 1 uA, two MBP fingers} 240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MPS1 L=12 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l6 lab=ibp}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l7 lab=fp}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l8 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MPS2 L=12 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l10 lab=ibp}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l11 lab=fn}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l12 lab=vdd}

T {replica of one MOP finger, beside MOP so the quiescent current follows it} 640 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MAP1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l14 lab=xp}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l16 lab=vdd}

T {vfn stack source, one MBP finger, 0.5 uA fast} 840 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=MANS L=12 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l18 lab=ibp}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l19 lab=vfn}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l20 lab=vdd}

T {diode in strong inversion, puts fp about 0.35 V below vdd. W 0.68 splits the room between MPS and MPC in fast mode and MBPC at ff, 85 C in slow mode} 1040 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -800 0 0 {name=MCP L=4 W=0.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l22 lab=vcp}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l24 lab=vdd}

T {NMOS cascode bias source} 1240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=MCNS L=12 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l26 lab=ibp}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l27 lab=vcn}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l28 lab=vdd}

T {class-AB output, six fingers of MAP1, 3.25 uA fast and 0.46 uA slow at tt. L 4 raises its Vsg, so ap leaves MPS and MPC saturated at ff, 85 C} 1440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -800 0 0 {name=MOP1 L=4 W=6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l30 lab=ap}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l32 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -800 0 0 {name=MOP2 L=4 W=6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l34 lab=an}
C {devices/lab_pin.sym} 1620 -770 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1620 -800 0 0 {name=l36 lab=vdd}

T {cascode, weak inversion} 240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MPC1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l37 lab=fp}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l39 lab=ap}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l40 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MPC2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l41 lab=fn}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l43 lab=an}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l44 lab=vdd}

T {replica of MFP at its size. Wide and short for a low Vsg, so vfp leaves MAS saturated at ss, -10 C in fast mode} 640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MAP2 L=0.5 W=12 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l46 lab=vfp}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l47 lab=vfp}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l48 lab=vdd}

T {floating source, 0.5 uA each half at tt fast. The halves differ by 2% in fast mode and 40% in slow mode at tt. MFP the size of MAP2, MFN of MAN2} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MFP1 L=0.5 W=12 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l49 lab=ap}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l50 lab=vfp}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l51 lab=bp}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l52 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MFP2 L=0.5 W=12 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l53 lab=an}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l54 lab=vfp}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l55 lab=bn}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l56 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MFN1 L=1 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l57 lab=ap}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l58 lab=vfn}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l59 lab=bp}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MFN2 L=1 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l61 lab=an}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l62 lab=vfn}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l63 lab=bn}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l64 lab=vss}

T {input pair, weak inversion} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=M1 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l65 lab=fp}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l66 lab=inp}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l67 lab=tail}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l68 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=M2 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l69 lab=fn}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l70 lab=inn}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l71 lab=tail}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l72 lab=vss}

T {common-mode pair, weak inversion, balances at cmc = cmref whatever the speed. W 8 L 2 keeps its share of the output common mode spread below that of MPD and MPDY} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=MCX L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l73 lab=vbc}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l74 lab=cmc}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l75 lab=ctail}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l76 lab=vss}

T {NMOS cascode, wide for a low Vgs so MNS stays saturated} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNC1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l77 lab=bp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l78 lab=vcn}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l79 lab=snp}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l80 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNC2 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l81 lab=bn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l82 lab=vcn}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l83 lab=snn}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l84 lab=vss}

T {replica of MFN at its density} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MAN2 L=1 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l85 lab=vfn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l86 lab=vfn}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l87 lab=xn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l88 lab=vss}

T {common-mode mirror diode. W 1.5 L 6 keeps its offset against MPDY small, because in slow mode that offset was most of the output common mode spread (10 mV at L 3, 7 mV now, one sigma)} 1040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1000 0 0 {name=MPD L=6 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1030 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l90 lab=vbc}
C {devices/lab_pin.sym} 1020 -970 0 0 {name=l91 lab=vbc}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l92 lab=vdd}

T {cmc share of the folding source, 1 uA at balance, twice MPD. A smaller share puts less current, and so less noise, through MNS} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1000 0 0 {name=MPS3 L=6 W=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l94 lab=vbc}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l95 lab=fp}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l96 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1000 0 0 {name=MPS4 L=6 W=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l154 lab=vbc}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l155 lab=fn}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l156 lab=vdd}

T {class-AB output, six fingers of MAN1. lvt leaves room between ap and bp at ss cold} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=MON1 L=4 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l97 lab=outp}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l98 lab=bp}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l100 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MON2 L=4 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l101 lab=outn}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l102 lab=bn}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l104 lab=vss}

T {ibn diode, 1 um fingers at L 12, the unit of MNS, MT and MCT} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN L=12 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l105 lab=ibnx}
C {devices/lab_pin.sym} -20 0 0 0 {name=l106 lab=ibn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l108 lab=vss}

T {folding sink 1 uA, two MBN fingers. 1 um fingers keep 60 mV of saturation margin at every corner, and L 12 keeps its gm below that of the input pair} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNS1 L=12 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l109 lab=snp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l110 lab=ibn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l112 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNS2 L=12 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l113 lab=snn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l114 lab=ibn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l116 lab=vss}

T {replica of one MON finger, beside MON. The 2 by 4 um finger halves its offset against a 1 by 2 um one} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MAN1 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l117 lab=xn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l118 lab=xn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l120 lab=vss}

T {vfp stack sink, a copy of MAN1, lvt for a low vdsat under vfp at ss, -10 C. A sink on ibn had no room there} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MAS L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l121 lab=vfp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l122 lab=xn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l124 lab=vss}

T {vcp sink, a copy of MAN1} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MCPS L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l125 lab=vcp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l126 lab=xn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l128 lab=vss}

T {NMOS cascode bias diode. W 0.42 at L 20 has no DC solution in the ss models. W 0.7 splits the room under bp between MNC and MNS at ss, 85 C and ff, 85 C} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCN L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l129 lab=vcn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l130 lab=vcn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l132 lab=vss}

T {tail 2 uA, four MBN fingers} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MT L=12 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l133 lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l134 lab=ibn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l136 lab=vss}

T {Miller capacitors from both class-AB gates, so the noise of every device after the input pair integrates on them as the pair's own does. Most of it sits on bp, because MON has most of the output gm, and a split of 0.65 and 2.9 pF gave 70 deg in slow mode at ss, -10 C where an even split gave 54. The total is as large as the 100 kHz row rate lets it settle at ss, 85 C} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CMA1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l141 lab=ap}
C {devices/lab_pin.sym} 200 230 0 0 {name=l142 lab=zp}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CMA2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l143 lab=an}
C {devices/lab_pin.sym} 400 230 0 0 {name=l144 lab=zn}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CMB1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l324 lab=bp}
C {devices/lab_pin.sym} 600 230 0 0 {name=l325 lab=zp}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CMB2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l326 lab=bn}
C {devices/lab_pin.sym} 800 230 0 0 {name=l327 lab=zn}

T {nulling resistor, about 12 kOhm at 325 Ohm a square. A larger one raises the fast-mode margin but leaves a slow settling tail, which the 100 kHz row rate does not allow at ss, 85 C} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 200 0 0 {name=RZ1 L=25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l328 lab=zp}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l329 lab=outp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l330 lab=vss}

C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=RZ2 L=25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l331 lab=zn}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l332 lab=outn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l333 lab=vss}

T {start-up: takes the tail when the inputs fall, so the outputs cannot latch at vss} 1040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MR1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l145 lab=fp}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l146 lab=ibn}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l147 lab=tail}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l148 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MR2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l149 lab=fn}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l150 lab=ibn}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l151 lab=tail}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l152 lab=vss}

T {cascodes the ibn diode, so MBN sees the drain voltage of MNS} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBNC L=0.5 W=5.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l308 lab=ibn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l309 lab=vcn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l310 lab=ibnx}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CDCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=ldcp1 lab=vcp}
C {devices/lab_pin.sym} 2400 630 0 0 {name=ldcp2 lab=vdd}
T {1 pF on the cascode bias: in slow mode vcp is a 0.1 uA node, and without it the common mode rang at 6.5 MHz through vcp and vfn} 2440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=CDFN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 0 {name=ldfn1 lab=vfn}
C {devices/lab_pin.sym} 2400 830 0 0 {name=ldfn2 lab=vss}
T {1 pF on the floating NMOS bias, for the same slow-mode ring} 2440 780 0 0 0.2 0.2 {}
T {cascodes the ibp diode on vcp at the density of MPC, so MBP sees the drain voltage of MPS} 40 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1200 0 0 {name=MBPC L=0.5 W=5.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l312 lab=ibpx}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l313 lab=vcp}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l314 lab=ibp}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l315 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=MCY L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l316 lab=vby}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l317 lab=cmref}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l318 lab=ctail}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l319 lab=vss}
T {common-mode pair tail, 1 uA, copy of MBN} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MCT L=12 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l320 lab=ctail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l321 lab=ibn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l323 lab=vss}
T {load of MCY at the density of MPD, so both devices of the common-mode pair see the same drain voltage} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MPDY L=6 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l335 lab=vby}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l336 lab=vby}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l337 lab=vdd}
