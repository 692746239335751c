OTA loop gain in the AZ and Y states

.param fast=1
.param speed={fast}
.param ib={0.1u + 0.9u*speed}
.param vcm=0.9

Vdd vdd 0 {vdd}

* The bias block's mirrors cannot take ibp below vss or ibn above vdd, and
* without the clamps in each bench the op found a state with ibp far below vss.
.model dclamp d(is=1e-18)
Vcm vcm 0 {vcm}

* AZ state, differential probe, swing centre and both ends
.subckt az_bench vdd vcm out_p out_n inp_x inn_x inp_g inn_g cmcx cmc_g dcp=0 dcn=0 acd=1 accm=0 ib=1u
Iibn 0 ibn {ib}
Iibp ibp 0 {ib}
Dibp 0 ibp dclamp
Dibn ibn vdd dclamp
xota vdd 0 inp_g inn_g out_p out_n cmc_g vcm ibn ibp sawcol_ota
Razp out_p inn_x 8k
Razn out_n inp_x 8k
Cinn inn_x 0 4p
Cinp inp_x 0 4p
Vip inp_g inp_x dc {dcp} ac {0.5*acd}
Vin inn_g inn_x dc {dcn} ac {-0.5*acd}
Cloadp out_p 0 2.2p
Cloadn out_n 0 2.2p
Ecm cmcx 0 poly(3) vcm 0 out_p 0 out_n 0 -0.9 1 0.5 0.5
Vcmi cmc_g cmcx dc 0 ac {accm}
.ends

* Y state, feedback factor near 0.45 through 2 pF. The gigaohm resistors only
* give the floating inputs a DC path, scaled as the capacitors so that the
* loop has no extra pole-zero pair.
.subckt y_bench vdd vcm out_p out_n inp_x inn_x inp_g inn_g cmcx cmc_g acd=1 accm=0 ib=1u
Iibn 0 ibn {ib}
Iibp ibp 0 {ib}
Dibp 0 ibp dclamp
Dibn ibn vdd dclamp
xota vdd 0 inp_g inn_g out_p out_n cmc_g vcm ibn ibp sawcol_ota
Rswp out_p fbp 8k
Rswn out_n fbn 8k
Cfn fbp inn_x 2p
Cfp fbn inp_x 2p
Rfn out_p inn_x 5G
Rfp out_n inp_x 5G
Cinn inn_x 0 2.2p
Cinp inp_x 0 2.2p
Rinn inn_x vcm 4.55G
Rinp inp_x vcm 4.55G
Vip inp_g inp_x dc 0 ac {0.5*acd}
Vin inn_g inn_x dc 0 ac {-0.5*acd}
Cloadp out_p 0 2.2p
Cloadn out_n 0 2.2p
Ecm cmcx 0 poly(3) vcm 0 out_p 0 out_n 0 -0.9 1 0.5 0.5
Vcmi cmc_g cmcx dc 0 ac {accm}
.ends

xaz vdd vcm azop azon azxp azxn azgp azgn azc azcg az_bench ib={ib}
xhi vdd vcm hiop hion hixp hixn higp hign hic hicg az_bench ib={ib} dcp=0.175 dcn=-0.175
xlo vdd vcm loop loon loxp loxn logp logn loc locg az_bench ib={ib} dcp=-0.175 dcn=0.175
xy vdd vcm yop yon yxp yxn ygp ygn yc ycg y_bench ib={ib}
xcm vdd vcm cmop cmon cmxp cmxn cmgp cmgn cmc cmcg az_bench ib={ib} acd=0 accm=1
xcmy vdd vcm cyop cyon cyxp cyxn cygp cygn cyc cycg y_bench ib={ib} acd=0 accm=1

.nodeset v(xaz.xota.ap)=1.25 v(xaz.xota.an)=1.25 v(xaz.xota.bp)=0.5 v(xaz.xota.bn)=0.5 v(xaz.xota.fp)=1.45 v(xaz.xota.fn)=1.45 v(xaz.xota.tail)=0.45
.nodeset v(xhi.xota.ap)=1.25 v(xhi.xota.an)=1.25 v(xhi.xota.bp)=0.5 v(xhi.xota.bn)=0.5 v(xhi.xota.fp)=1.45 v(xhi.xota.fn)=1.45 v(xhi.xota.tail)=0.45
.nodeset v(xlo.xota.ap)=1.25 v(xlo.xota.an)=1.25 v(xlo.xota.bp)=0.5 v(xlo.xota.bn)=0.5 v(xlo.xota.fp)=1.45 v(xlo.xota.fn)=1.45 v(xlo.xota.tail)=0.45
.nodeset v(xy.xota.ap)=1.25 v(xy.xota.an)=1.25 v(xy.xota.bp)=0.5 v(xy.xota.bn)=0.5 v(xy.xota.fp)=1.45 v(xy.xota.fn)=1.45 v(xy.xota.tail)=0.45
.nodeset v(xcm.xota.ap)=1.25 v(xcm.xota.an)=1.25 v(xcm.xota.bp)=0.5 v(xcm.xota.bn)=0.5 v(xcm.xota.fp)=1.45 v(xcm.xota.fn)=1.45 v(xcm.xota.tail)=0.45
.nodeset v(xcmy.xota.ap)=1.25 v(xcmy.xota.an)=1.25 v(xcmy.xota.bp)=0.5 v(xcmy.xota.bn)=0.5 v(xcmy.xota.fp)=1.45 v(xcmy.xota.fn)=1.45 v(xcmy.xota.tail)=0.45
.nodeset v(azop)=0.9 v(azon)=0.9 v(hiop)=1.075 v(hion)=0.725 v(loop)=0.725 v(loon)=1.075 v(yop)=0.9 v(yon)=0.9 v(cmop)=0.9 v(cmon)=0.9 v(cyop)=0.9 v(cyon)=0.9 v(azxp)=0.9 v(azxn)=0.9 v(hixp)=0.725 v(hixn)=1.075 v(loxp)=1.075 v(loxn)=0.725 v(yxp)=0.9 v(yxn)=0.9 v(cmxp)=0.9 v(cmxn)=0.9 v(cyxp)=0.9 v(cyxn)=0.9

.control
set num_threads=1
op
let swing_hi_v = v(hiop) - v(hion)
let swing_lo_v = v(loop) - v(loon)
let vout_cm_y_v = (v(yop) + v(yon))/2
print swing_hi_v swing_lo_v vout_cm_y_v

ac dec 40 0.01 1g

* form the loop gains
let t_az = -(v(azxp) - v(azxn))/(v(azgp) - v(azgn))
let t_hi = -(v(hixp) - v(hixn))/(v(higp) - v(hign))
let t_lo = -(v(loxp) - v(loxn))/(v(logp) - v(logn))
let t_y = -(v(yxp) - v(yxn))/(v(ygp) - v(ygn))
let t_cm = -v(cmc)/v(cmcg)
let t_cmy = -v(cyc)/v(cycg)

* report gain and margins
let a_c = db(t_az[0])
let a_h = db(t_hi[0])
let a_l = db(t_lo[0])
let a0_db = a_c
if a_h < a0_db
  let a0_db = a_h
end
if a_l < a0_db
  let a0_db = a_l
end

foreach loop t_az t_y t_cm t_cmy
  let mag = db($loop)
  let phs = 180/pi*cph($loop)
  let ugf = 0
  meas ac ugf when mag=0 fall=1
  if ugf = 0
    echo "ERROR: $loop has no unity crossing"
    quit 1
  end
  meas ac phs_ugf find phs at=ugf
  let pm_$loop = 180 + phs_ugf
  let ugf_$loop = ugf
end

let ugb_mhz = ugf_t_az/1e6
let pm_az_deg = pm_t_az
let pm_y_deg = pm_t_y
let pm_cm_deg = pm_t_cm
if pm_t_cmy < pm_cm_deg
  let pm_cm_deg = pm_t_cmy
end
let ugb_y_mhz = ugf_t_y/1e6
let ugb_cm_mhz = ugf_t_cm/1e6
print a_c a_h a_l ugb_y_mhz ugb_cm_mhz pm_t_cm pm_t_cmy
print a0_db ugb_mhz pm_az_deg pm_y_deg pm_cm_deg
.endc

.end
