v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column-level switch} 0 -200 0 0 0.4 0.4 {}
T {NMOS carries the column at every corner, PMOS helps above 0.8 V when fast and hot} 0 -160 0 0 0.2 0.2 {}
T {minimum length and width keep the channel charge near 1 fF} 0 -130 0 0 0.2 0.2 {}
T {inverter for en_b, minimum devices} 400 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 lab=vss}
