* Floating nodes held at their transient values

* Each hold is 1e14 H to a source, so it is a short at DC and open from
* well below 1 Hz up. A smaller inductor resonates with the node inside
* the noise band.
.param hold_l=1e14 hold_gain_cm=10 hold_gain_dm=1

* CMFB control. Its source also servoes the output common mode onto the
* transient value, because the open-loop gain from cmc to the outputs turns
* a fraction of a millivolt into volts. The op check still compares cmc.
* Keep the parentheses inside the braces: a B source drops the braces.
lh_cmc xcolumn.xcore.cmc hs_cmc {hold_l}
bh_cmc hs_cmc 0 v = {hold_cmc} + {hold_gain_cm} * ((v(outp) + v(outn)) / 2 - {(hold_outp + hold_outn) / 2})

* C_R left plate, open in the AZ state during S
lh_lr xcolumn.xcore.xsc.lr hs_lr {hold_l}
vh_lr hs_lr 0 {hold_lr}

* CMFB refresh capacitors, C1 and C2 low
lh_rpt xcolumn.xcore.xcmfb.rpt hs_rpt {hold_l}
vh_rpt hs_rpt 0 {hold_rpt}
lh_rpb xcolumn.xcore.xcmfb.rpb hs_rpb {hold_l}
vh_rpb hs_rpb 0 {hold_rpb}
lh_rnt xcolumn.xcore.xcmfb.rnt hs_rnt {hold_l}
vh_rnt hs_rnt 0 {hold_rnt}
lh_rnb xcolumn.xcore.xcmfb.rnb hs_rnb {hold_l}
vh_rnb hs_rnb 0 {hold_rnb}

* Pixel, RST and TG off
lh_fd xpixel.fd hs_fd {hold_l}
vh_fd hs_fd 0 {hold_fd}
lh_photodiode photodiode hs_photodiode {hold_l}
vh_photodiode hs_photodiode 0 {hold_photodiode}

* Column sink's gate, held on its capacitors from the fall of RS to the
* rise of Y. In the Y state the switch joins it to iref, and the hold only
* restates that node's own level. RS stays at its held level from the
* start, with no priming pulse.
lh_sink_gate xcolumn.xbias.sink_gate hs_sink_gate {hold_l}
vh_sink_gate hs_sink_gate 0 {hold_sink_gate}
.param rs_start=0
