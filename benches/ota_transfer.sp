OTA noise transfer from a current injected at MNS1 and at M1

.param fast=1
.param speed={fast}
.param ib={0.1u + 0.9u*speed}
.param vcm=0.9

Vdd vdd 0 {vdd}

* The bias block's mirrors cannot take ibp below vss or ibn above vdd, and
* without the clamps in each bench the op found a state with ibp far below vss.
.model dclamp d(is=1e-18)
Vcm vcm 0 {vcm}

* AZ state, outputs shorted to the inputs through the AZ switches
.subckt az_bench vdd vcm out_p out_n ib=1u
Iibn 0 ibn {ib}
Iibp ibp 0 {ib}
Dibp 0 ibp dclamp
Dibn ibn vdd dclamp
xota vdd 0 inp inn out_p out_n cmc vcm ibn ibp sawcol_ota
Razp out_p inn 8k
Razn out_n inp 8k
Cinn inn 0 4p
Cinp inp 0 4p
Cloadp out_p 0 2.2p
Cloadn out_n 0 2.2p
Ecm cmc 0 poly(3) vcm 0 out_p 0 out_n 0 -0.9 1 0.5 0.5
.ends

* Y state, feedback through 2 pF as in ota_ac
.subckt y_bench vdd vcm out_p out_n ib=1u
Iibn 0 ibn {ib}
Iibp ibp 0 {ib}
Dibp 0 ibp dclamp
Dibn ibn vdd dclamp
xota vdd 0 inp inn out_p out_n cmc vcm ibn ibp sawcol_ota
Rswp out_p fbp 8k
Rswn out_n fbn 8k
Cfn fbp inn 2p
Cfp fbn inp 2p
Rfn out_p inn 5G
Rfp out_n inp 5G
Cinn inn 0 2.2p
Cinp inp 0 2.2p
Rinn inn vcm 4.55G
Rinp inp vcm 4.55G
Cloadp out_p 0 2.2p
Cloadn out_n 0 2.2p
Ecm cmc 0 poly(3) vcm 0 out_p 0 out_n 0 -0.9 1 0.5 0.5
.ends

xaz vdd vcm azop azon az_bench ib={ib}
xy vdd vcm yop yon y_bench ib={ib}

* current sources across MNS1 (drain to vss) and M1 (drain to tail)
Iaz_mns xaz.xota.snp 0 dc 0 ac 0
Iaz_m1 xaz.xota.fp xaz.xota.tail dc 0 ac 0
Iy_mns xy.xota.snp 0 dc 0 ac 0
Iy_m1 xy.xota.fp xy.xota.tail dc 0 ac 0

.nodeset v(xaz.xota.ap)=1.2 v(xaz.xota.an)=1.2 v(xaz.xota.bp)=0.5 v(xaz.xota.bn)=0.5 v(xaz.xota.fp)=1.4 v(xaz.xota.fn)=1.4 v(xaz.xota.tail)=0.45
.nodeset v(xy.xota.ap)=1.2 v(xy.xota.an)=1.2 v(xy.xota.bp)=0.5 v(xy.xota.bn)=0.5 v(xy.xota.fp)=1.4 v(xy.xota.fn)=1.4 v(xy.xota.tail)=0.45
.nodeset v(azop)=0.9 v(azon)=0.9 v(yop)=0.9 v(yon)=0.9

.control
set num_threads=1
op

* One source at a time. For each, the differential output per ampere at
* 1 kHz, how far its peak rises above that, and the noise bandwidth, the
* integral of |H|^2 over frequency divided by its 1 kHz value squared.
* az mns
alter @iaz_m1[acmag] = 0
alter @iy_mns[acmag] = 0
alter @iy_m1[acmag] = 0
alter @iaz_mns[acmag] = 1
ac dec 50 100 1g
let h = mag(v(azop) - v(azon))
meas ac h_lf find h at=1e3
meas ac h_peak max h
let power = integ(h*h)
let az_mns_lf_kohm = h_lf/1e3
let az_mns_peak_db = db(h_peak/h_lf)
let az_mns_enbw_mhz = real(power[length(power) - 1])/(h_lf*h_lf)/1e6
print az_mns_lf_kohm az_mns_peak_db az_mns_enbw_mhz

* az m1
alter @iaz_mns[acmag] = 0
alter @iy_mns[acmag] = 0
alter @iy_m1[acmag] = 0
alter @iaz_m1[acmag] = 1
ac dec 50 100 1g
let h = mag(v(azop) - v(azon))
meas ac h_lf find h at=1e3
meas ac h_peak max h
let power = integ(h*h)
let az_m1_lf_kohm = h_lf/1e3
let az_m1_peak_db = db(h_peak/h_lf)
let az_m1_enbw_mhz = real(power[length(power) - 1])/(h_lf*h_lf)/1e6
print az_m1_lf_kohm az_m1_peak_db az_m1_enbw_mhz

* y mns
alter @iaz_mns[acmag] = 0
alter @iaz_m1[acmag] = 0
alter @iy_m1[acmag] = 0
alter @iy_mns[acmag] = 1
ac dec 50 100 1g
let h = mag(v(yop) - v(yon))
meas ac h_lf find h at=1e3
meas ac h_peak max h
let power = integ(h*h)
let y_mns_lf_kohm = h_lf/1e3
let y_mns_peak_db = db(h_peak/h_lf)
let y_mns_enbw_mhz = real(power[length(power) - 1])/(h_lf*h_lf)/1e6
print y_mns_lf_kohm y_mns_peak_db y_mns_enbw_mhz

* y m1
alter @iaz_mns[acmag] = 0
alter @iaz_m1[acmag] = 0
alter @iy_mns[acmag] = 0
alter @iy_m1[acmag] = 1
ac dec 50 100 1g
let h = mag(v(yop) - v(yon))
meas ac h_lf find h at=1e3
meas ac h_peak max h
let power = integ(h*h)
let y_m1_lf_kohm = h_lf/1e3
let y_m1_peak_db = db(h_peak/h_lf)
let y_m1_enbw_mhz = real(power[length(power) - 1])/(h_lf*h_lf)/1e6
print y_m1_lf_kohm y_m1_peak_db y_m1_enbw_mhz
.endc

.end
