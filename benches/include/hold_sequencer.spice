* Sequencer held in one state

* Stands in for sawcol_sequencer_rate in a deck that has no d_cosim, with
* each phase at the level that a transient reached (hold_* parameters).
.subckt sawcol_sequencer_rate rst_n fast clk_en rate rs tg r s y az c1 c2 spd smp fclk=4e6
vrs rs 0 {hold_rs}
vtg tg 0 {hold_tg}
vr r 0 {hold_r}
vs s 0 {hold_s}
vy y 0 {hold_y}
vaz az 0 {hold_az}
vc1 c1 0 {hold_c1}
vc2 c2 0 {hold_c2}
vspd spd 0 {hold_spd}
vsmp smp 0 {hold_smp}
.ends sawcol_sequencer_rate
