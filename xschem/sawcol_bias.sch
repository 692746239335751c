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
T {Unit: W 4 L 1 carries iref in fast mode, near weak inversion so the sink stays saturated to 0.09 V} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MREF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {reference diode, one unit} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MREFX L=1 W=4 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=slowd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=vss}
T {nine more units in slow mode: every copy drops ten times} 460 -210 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSINK L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=col}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {column sink: 1 uA fast, 0.1 uA slow} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIBP L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=ibp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {OTA PMOS reference: 1 uA fast} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MPM L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l29 lab=pmir}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 lab=vss}
T {feeds the PMOS diode: 1 uA fast} 860 190 0 0 0.2 0.2 {}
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
