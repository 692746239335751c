* sawcol estimated wire loads

* Each value is a route length times about 0.1 fF/um on met1 and met2 over
* field, plus vias. They stand until the core is drawn and extracted.
.subckt sawcol_core_wires vss inp inn outp outn cmc cmref col vcm
* OTA inputs, 60 um from the capacitor array each
cinp inp vss 6f
cinn inn vss 6f
* outputs, across the array to the AZ and Y switches and the CMFB
coutp outp vss 15f
coutn outn vss 15f
* CMFB control and replica
ccmc cmc vss 5f
ccmref cmref vss 5f
* column entry and VCM distribution inside the core
ccol col vss 10f
cvcm vcm vss 10f
.ends sawcol_core_wires
