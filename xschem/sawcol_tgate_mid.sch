v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-level switch} 0 -200 0 0 0.4 0.4 {}
T {lvt pair, both halves conduct at 0.9 V when slow and cold at 1.62 V} 0 -170 0 0 0.2 0.2 {}
T {W 2 and 4 um give 5.6 kOhm worst at ss, -10 C, 1.62 V, against 8 kOhm} 0 -145 0 0 0.2 0.2 {}
T {pfet_01v8_lvt at its 0.35 um minimum length} 0 -120 0 0 0.2 0.2 {}
T {inverter for en_b, sized for the larger PMOS gate} 400 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 lab=vss}
