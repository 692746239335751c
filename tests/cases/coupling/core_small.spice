* Small extraction in Magic's form
.subckt sawcol_pixel a b
C1 a b 9f
.ends

.subckt sawcol_core vdd vss outp outn inp inn
X0 outp inn vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
C0 vcm outp 2.5f
C1 outn vcm 1.0f
C2 outp vcm 0.5e-15
C3 xsc_lr inn 1.2f
C4 xsc_ls inp 0.9fF
C5 xsc_lr xsc_lr 3f
C6 vss inp 0.0001p
C7 vss inn 100a
.ends sawcol_core
