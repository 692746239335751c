* sawcol column

.subckt sawcol vdd vss col outp outn vcm iref rs r s y az c1 c2 spd
xbias vdd vss iref spd_buf col ibn ibp rs_buf y_buf r_buf c2_buf sawcol_bias
xcore vdd vss col vcm outp outn r_buf s_buf y_buf az_buf c1_buf c2_buf ibn ibp sawcol_core

* phase buffers from the kit
xbuf_rs rs vss vss vdd vdd rs_buf sky130_fd_sc_hd__buf_1
xbuf_r r vss vss vdd vdd r_buf sky130_fd_sc_hd__buf_1
xbuf_s s vss vss vdd vdd s_buf sky130_fd_sc_hd__buf_1
xbuf_y y vss vss vdd vdd y_buf sky130_fd_sc_hd__buf_1
xbuf_az az vss vss vdd vdd az_buf sky130_fd_sc_hd__buf_1
xbuf_c1 c1 vss vss vdd vdd c1_buf sky130_fd_sc_hd__buf_1
xbuf_c2 c2 vss vss vdd vdd c2_buf sky130_fd_sc_hd__buf_1
xbuf_spd spd vss vss vdd vdd spd_buf sky130_fd_sc_hd__buf_1
.ends sawcol
