v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -280 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -220 0 0 {name=p_spd lab=spd}
C {devices/iopin.sym} -400 -200 0 0 {name=p_col lab=col}
C {devices/iopin.sym} -400 -180 0 0 {name=p_ibn lab=ibn}
C {devices/iopin.sym} -400 -160 0 0 {name=p_ibp lab=ibp}
C {devices/ipin.sym} -400 -140 0 0 {name=p_rs lab=rs}
C {devices/ipin.sym} -400 -120 0 0 {name=p_y lab=y}
C {devices/ipin.sym} -400 -100 0 0 {name=p_r lab=r}
C {devices/ipin.sym} -400 -80 0 0 {name=p_c2 lab=c2}
T {Unit: W 4 L 1 carries iref in fast mode, near weak inversion so the sink keeps 98% of its current down to 0.11 to 0.12 V of column level} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MREF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {reference diode, one unit} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MREFX1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l101 lab=slowd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l102 lab=iref}
C {devices/lab_pin.sym} 20 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MREFX2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l105 lab=slowd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l106 lab=iref}
C {devices/lab_pin.sym} 220 630 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MREFX3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l109 lab=slowd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l110 lab=iref}
C {devices/lab_pin.sym} 420 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MREFX4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l113 lab=slowd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l114 lab=iref}
C {devices/lab_pin.sym} 620 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MREFX5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l117 lab=slowd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l118 lab=iref}
C {devices/lab_pin.sym} 820 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MREFX6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l121 lab=slowd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l122 lab=iref}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MREFX7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l125 lab=slowd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l126 lab=iref}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MREFX8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l129 lab=slowd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l130 lab=iref}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MREFX9 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l133 lab=slowd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l134 lab=iref}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l136 lab=vss}
T {nine more units in slow mode, each its own instance so the slow currents get the spread of nine: every copy drops ten times} 0 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 lab=spdb}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 lab=slowd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 lab=vss}
T {switch carries 225 nA, drop under 1 mV} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 lab=spdb}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 lab=spd}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l16 lab=vss}
T {inverter for the speed switch} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l17 lab=spdb}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l18 lab=spd}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSINK1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l137 lab=col}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l138 lab=sink_gate}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MSINK2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l141 lab=col}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l142 lab=sink_gate}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MSINK3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l145 lab=col}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l146 lab=sink_gate}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSINK4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l149 lab=col}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l150 lab=sink_gate}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l152 lab=vss}
T {column sink: 1 uA fast, 0.1 uA slow before the slow units below join it, four instances so its spread is that of four units. The gate is sink_gate, which follows iref during RS, Y and the C2 refreshes outside R, and is held across R and S} 0 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MIBP1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l153 lab=ibp}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l154 lab=iref}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MIBP2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l157 lab=ibp}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l158 lab=iref}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MIBP3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l161 lab=ibp}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l162 lab=iref}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MIBP4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l165 lab=ibp}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l166 lab=iref}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l168 lab=vss}
T {OTA PMOS reference: 1 uA fast, four instances} 0 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MPM1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l169 lab=pmir}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l170 lab=iref}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MPM2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l173 lab=pmir}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l174 lab=iref}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MPM3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l177 lab=pmir}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l178 lab=iref}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MPM4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l181 lab=pmir}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l182 lab=iref}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l184 lab=vss}
T {feeds the PMOS diode: 1 uA fast, four instances} 0 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -700 0 0 {name=MPD L=3 W=1.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l33 lab=pmir}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l34 lab=pmir}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l36 lab=vdd}
T {PMOS diode, a copy of the OTA ibp diode, so pmir sits at the ibp voltage and MPM matches MIBP} 860 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MPOUT L=3 W=1.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l37 lab=ibn}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l38 lab=pmir}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l40 lab=vdd}
T {OTA NMOS reference: 1 uA fast} 1260 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MSINKSW L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l301 lab=col}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l302 lab=spdb}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l303 lab=sinkslow}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l304 lab=vss}
T {switch: the eight units below join the sink in slow mode only} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MSINKS1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l305 lab=sinkslow}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l306 lab=sink_gate}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MSINKS2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l309 lab=sinkslow}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l310 lab=sink_gate}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MSINKS3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l313 lab=sinkslow}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l314 lab=sink_gate}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MSINKS4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l317 lab=sinkslow}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l318 lab=sink_gate}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MSINKS5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l321 lab=sinkslow}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l322 lab=sink_gate}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MSINKS6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l325 lab=sinkslow}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l326 lab=sink_gate}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MSINKS7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l329 lab=sinkslow}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l330 lab=sink_gate}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=MSINKS8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l333 lab=sinkslow}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l334 lab=sink_gate}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l336 lab=vss}
T {slow sink: eight more units, 0.3 uA in all, so the column settles in the shortened slow sampling window} 0 2120 0 0 0.2 0.2 {}
T {Held sink gate} 0 2520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MTRACK L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l401 lab=iref}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l402 lab=track}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l403 lab=sink_gate}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l404 lab=vss}
T {smallest switch: its charge and leakage land on the hold capacitor, and a few kOhm at ss still outpaces iref charging it} 60 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2700 0 0 {name=CHOLD1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l405 lab=sink_gate}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2700 0 0 {name=CHOLD2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l407 lab=sink_gate}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l408 lab=vss}
T {hold, two 500 fF units: the sinks' drain overlap couples under 1% of the column's swing onto the held gate, and iref recharges it within RS} 560 2690 0 0 0.2 0.2 {}
T {refresh = c2 and not r, from an inverter and a NOR at minimum size: the CMFB's C2 pulses outside R, which also run while reset is held} 0 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MC2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l601 lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l602 lab=c2}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l603 lab=c2_b}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l604 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2900 0 0 {name=MC2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 0 {name=l605 lab=c2_b}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l606 lab=c2}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l607 lab=vss}
C {devices/lab_pin.sym} 220 2900 0 0 {name=l608 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2900 0 0 {name=MRFP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 0 {name=l609 lab=vdd}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l610 lab=c2_b}
C {devices/lab_pin.sym} 420 2930 0 0 {name=l611 lab=refresh_mid}
C {devices/lab_pin.sym} 420 2900 0 0 {name=l612 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2900 0 0 {name=MRFP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2870 0 0 {name=l613 lab=refresh_mid}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l614 lab=r}
C {devices/lab_pin.sym} 620 2930 0 0 {name=l615 lab=refresh}
C {devices/lab_pin.sym} 620 2900 0 0 {name=l616 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2900 0 0 {name=MRFN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 0 {name=l617 lab=refresh}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l618 lab=c2_b}
C {devices/lab_pin.sym} 820 2930 0 0 {name=l619 lab=vss}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l620 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2900 0 0 {name=MRFN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2870 0 0 {name=l621 lab=refresh}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l622 lab=r}
C {devices/lab_pin.sym} 1020 2930 0 0 {name=l623 lab=vss}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l624 lab=vss}
T {track = rs or y or refresh, a NOR and an inverter at minimum size: the gate follows the mirror during RS, Y and refresh, and is held from the fall of RS to the rise of Y} 0 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3100 0 0 {name=MNORP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l625 lab=vdd}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l626 lab=rs}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l627 lab=nor_mid}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l628 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 3100 0 0 {name=MNORP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l629 lab=nor_mid}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l630 lab=y}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l631 lab=nor_mid2}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l632 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3100 0 0 {name=MNORP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 0 {name=l633 lab=nor_mid2}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l634 lab=refresh}
C {devices/lab_pin.sym} 420 3130 0 0 {name=l635 lab=track_b}
C {devices/lab_pin.sym} 420 3100 0 0 {name=l636 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3100 0 0 {name=MNORN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3070 0 0 {name=l637 lab=track_b}
C {devices/lab_pin.sym} 580 3100 0 0 {name=l638 lab=rs}
C {devices/lab_pin.sym} 620 3130 0 0 {name=l639 lab=vss}
C {devices/lab_pin.sym} 620 3100 0 0 {name=l640 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 3100 0 0 {name=MNORN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3070 0 0 {name=l641 lab=track_b}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l642 lab=y}
C {devices/lab_pin.sym} 820 3130 0 0 {name=l643 lab=vss}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l644 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3100 0 0 {name=MNORN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3070 0 0 {name=l645 lab=track_b}
C {devices/lab_pin.sym} 980 3100 0 0 {name=l646 lab=refresh}
C {devices/lab_pin.sym} 1020 3130 0 0 {name=l647 lab=vss}
C {devices/lab_pin.sym} 1020 3100 0 0 {name=l648 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3100 0 0 {name=MTRKP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 0 {name=l649 lab=vdd}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l650 lab=track_b}
C {devices/lab_pin.sym} 1220 3130 0 0 {name=l651 lab=track}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l652 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3100 0 0 {name=MTRKN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3070 0 0 {name=l653 lab=track}
C {devices/lab_pin.sym} 1380 3100 0 0 {name=l654 lab=track_b}
C {devices/lab_pin.sym} 1420 3130 0 0 {name=l655 lab=vss}
C {devices/lab_pin.sym} 1420 3100 0 0 {name=l656 lab=vss}
