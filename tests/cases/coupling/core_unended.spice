.subckt sawcol_core vdd vss outp outn
C0 vcm outp 2.5f
