OTA operating point in the AZ connection

.param fast=1
.param speed={fast}
.param ib={0.1u + 0.9u*speed}

* supply and bias currents
Vdd vdd 0 {vdd}
Vcmref cmref 0 0.9
Iibn 0 ibn {ib}
Iibp ibp 0 {ib}

* The bias block's mirrors cannot take ibp below vss or ibn above vdd, and
* without these clamps the op found a state with ibp far below vss.
Dibp 0 ibp dclamp
Dibn ibn vdd dclamp
.model dclamp d(is=1e-18)

xota vdd 0 inp inn outp outn cmc cmref ibn ibp sawcol_ota

* AZ shorts through the mid-level switch resistance
Razp outp innx 8k
Razn outn inpx 8k
Vsn innx inn 0
Vsp inpx inp 0
Cinn innx 0 4p
Cinp inpx 0 4p

* ADC and CMFB sense loads
Cadcp outp 0 2p
Cadcn outn 0 2p
Csnp outp 0 0.2p
Csnn outn 0 0.2p

* start from the working state, not the one with the input pair off
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9 v(xota.tail)=0.45 v(xota.fp)=1.45 v(xota.fn)=1.45
.nodeset v(xota.ap)=1.05 v(xota.an)=1.05 v(xota.bp)=0.52 v(xota.bn)=0.52 v(xota.snp)=0.3 v(xota.snn)=0.3

* CMFB stand-in, cmc - cmref = vout_cm - 0.9
Ecm cmc 0 poly(3) cmref 0 outp 0 outn 0 -0.9 1 0.5 0.5

.control
set num_threads=1
op

let idd_ua = -i(vdd)*1e6
let vout_cm_v = (v(outp)+v(outn))/2
let cmref_v = v(cmref)
let cmc_v = v(cmc)
let ibn_v = v(ibn)
let ibp_v = v(ibp)

* check saturation of every current source, cascode and signal device
set svds = "[vds]"
set svdsat = "[vdsat]"
let m = 1
foreach dev xmt.msky130_fd_pr__nfet_01v8 xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xmns1.msky130_fd_pr__nfet_01v8 xmns2.msky130_fd_pr__nfet_01v8 xmnc1.msky130_fd_pr__nfet_01v8 xmnc2.msky130_fd_pr__nfet_01v8 xmfn1.msky130_fd_pr__nfet_01v8_lvt xmfn2.msky130_fd_pr__nfet_01v8_lvt xmon1.msky130_fd_pr__nfet_01v8_lvt xmon2.msky130_fd_pr__nfet_01v8_lvt xmas.msky130_fd_pr__nfet_01v8_lvt xmcps.msky130_fd_pr__nfet_01v8_lvt xmcx.msky130_fd_pr__nfet_01v8_lvt xmcy.msky130_fd_pr__nfet_01v8_lvt xmct.msky130_fd_pr__nfet_01v8 xmps3.msky130_fd_pr__pfet_01v8_lvt xmps4.msky130_fd_pr__pfet_01v8_lvt xmps1.msky130_fd_pr__pfet_01v8_lvt xmps2.msky130_fd_pr__pfet_01v8_lvt xmpc1.msky130_fd_pr__pfet_01v8_lvt xmpc2.msky130_fd_pr__pfet_01v8_lvt xmfp1.msky130_fd_pr__pfet_01v8_lvt xmfp2.msky130_fd_pr__pfet_01v8_lvt xmop1.msky130_fd_pr__pfet_01v8_lvt xmop2.msky130_fd_pr__pfet_01v8_lvt xmans.msky130_fd_pr__pfet_01v8_lvt xmcns.msky130_fd_pr__pfet_01v8_lvt xmbnc.msky130_fd_pr__nfet_01v8 xmbpc.msky130_fd_pr__pfet_01v8_lvt
  let vds = abs(@m.xota.$dev$svds)
  let vdsat = abs(@m.xota.$dev$svdsat)
  let margin = vds - vdsat
  echo "$dev vds $&vds vdsat $&vdsat"
  if margin < m
    let m = margin
  end
end
let sat_margin_mv = m*1000

print idd_ua vout_cm_v cmref_v cmc_v ibn_v ibp_v sat_margin_mv
print v(xota.fp) v(xota.ap) v(xota.bp) v(xota.snp) v(xota.tail) v(xota.vfp) v(xota.vfn) v(xota.vcp) v(xota.vbc) v(xota.xp) v(xota.xn)
print @m.xota.xmop1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xmon1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xota.xmfp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xmfn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xota.xmps3.msky130_fd_pr__pfet_01v8_lvt[id]
.endc

.end
