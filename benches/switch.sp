switch on-resistance

* supply and enables, each through 1 kOhm as from a logic buffer
Vsupply vdd 0 dc {vdd}
Venable enable 0 dc {vdd}
Rcol enable en_col 1k
Rmid enable en_mid 1k

* column-level gate with 1 mV across it
Vlevel_col a_col 0 dc 0.5
Vtest_col a_col b_col dc 1m
xcol a_col b_col en_col vdd 0 sawcol_tgate

* mid-level gate with 1 mV across it
Vlevel_mid a_mid 0 dc 0.9
Vtest_mid a_mid b_mid dc 1m
xmid a_mid b_mid en_mid vdd 0 sawcol_tgate_mid

.control
set num_threads=1

* sweep column levels
dc Vlevel_col 0.1 1.2 0.005
let ron_col = 1m / abs(i(Vtest_col))
let ron_col_kohm = vecmax(ron_col) / 1k
print ron_col_kohm

* sweep the levels around VCM
dc Vlevel_mid 0.7 1.1 0.005
let ron_mid = 1m / abs(i(Vtest_mid))
let ron_mid_kohm = vecmax(ron_mid) / 1k
print ron_mid_kohm

* sweep the CMFB range, 0.3 V to vdd - 0.3 V
op
let top = v(vdd) - 0.3
set top = "$&top"
dc Vlevel_mid 0.3 $top 0.005
let ron_mid_wide = 1m / abs(i(Vtest_mid))
let ron_mid_wide_kohm = vecmax(ron_mid_wide) / 1k
print ron_mid_wide_kohm
.endc
.end
