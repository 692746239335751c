OTA class-AB drive with the outputs held at vcm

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

* outputs held at vcm, so every output current flows into a source
Voutp outp 0 0.9
Voutn outn 0 0.9

* The OTA is open loop here, so a servo first finds the input difference
* and cmc at which both outputs carry no net current. Both are then held
* there, and step adds the overdrive. A gain of 1e7 V/A leaves a residue
* well under a nanoampere, which a smaller gain did not.
Vservo servo 0 dc 1
Vdmhold dmhold 0 dc 0
Vcmhold cmhold 0 dc 0
Vstep step 0 dc 0
Bcmc cmc 0 v = 0.9 + v(cmhold) + v(servo) * 1e7 * (i(voutp) + i(voutn))
Binp inp 0 v = 0.9 + 0.5 * (v(dmhold) + v(step) - v(servo) * 1e7 * (i(voutp) - i(voutn)))
Binn inn 0 v = 0.9 - 0.5 * (v(dmhold) + v(step) - v(servo) * 1e7 * (i(voutp) - i(voutn)))

.nodeset v(xota.ap)=1.3 v(xota.an)=1.3 v(xota.bp)=0.5 v(xota.bn)=0.5 v(xota.tail)=0.45 v(xota.fp)=1.45 v(xota.fn)=1.45

.control
set num_threads=1

* quiescent point
op
let iq_op1 = abs(@m.xota.xmop1.msky130_fd_pr__pfet_01v8_lvt[id])
let iq_op2 = abs(@m.xota.xmop2.msky130_fd_pr__pfet_01v8_lvt[id])
let iq_on1 = abs(@m.xota.xmon1.msky130_fd_pr__nfet_01v8_lvt[id])
let iq_on2 = abs(@m.xota.xmon2.msky130_fd_pr__nfet_01v8_lvt[id])
let ifp1 = abs(@m.xota.xmfp1.msky130_fd_pr__pfet_01v8_lvt[id])
let ifn1 = abs(@m.xota.xmfn1.msky130_fd_pr__nfet_01v8_lvt[id])
let iq_mop1_ua = iq_op1*1e6
let iq_mon1_ua = iq_on1*1e6
let float_ratio = ifp1/ifn1
let vos_mv = (v(inp) - v(inn))*1000
print iq_mop1_ua iq_mon1_ua float_ratio vos_mv

* hold the balanced input and cmc
let dm = v(inp) - v(inn)
let cm = v(cmc) - 0.9
set dmv = $&dm
set cmv = $&cm
alter vdmhold dc = $dmv
alter vcmhold dc = $cmv
alter vservo dc = 0

* keep the quiescent currents as variables, because each op starts a new plot
set qp1 = $&iq_op1
set qp2 = $&iq_op2
set qn1 = $&iq_on1
set qn2 = $&iq_on2

* inp 100 mV above inn: MOP1 and MON2 pull, MON1 and MOP2 let go
alter vstep dc = 0.1
op
let up_op1 = abs(@m.xota.xmop1.msky130_fd_pr__pfet_01v8_lvt[id])
let up_op2 = abs(@m.xota.xmop2.msky130_fd_pr__pfet_01v8_lvt[id])
let up_on1 = abs(@m.xota.xmon1.msky130_fd_pr__nfet_01v8_lvt[id])
let up_on2 = abs(@m.xota.xmon2.msky130_fd_pr__nfet_01v8_lvt[id])
set up1 = $&up_op1
set up2 = $&up_op2
set un1 = $&up_on1
set un2 = $&up_on2

* inp 100 mV below inn: MOP2 and MON1 pull, MON2 and MOP1 let go
alter vstep dc = -0.1
op
let dn_op1 = abs(@m.xota.xmop1.msky130_fd_pr__pfet_01v8_lvt[id])
let dn_op2 = abs(@m.xota.xmop2.msky130_fd_pr__pfet_01v8_lvt[id])
let dn_on1 = abs(@m.xota.xmon1.msky130_fd_pr__nfet_01v8_lvt[id])
let dn_on2 = abs(@m.xota.xmon2.msky130_fd_pr__nfet_01v8_lvt[id])

let iq_op1 = $qp1
let iq_op2 = $qp2
let iq_on1 = $qn1
let iq_on2 = $qn2
let up_op1 = $up1
let up_op2 = $up2
let up_on1 = $un1
let up_on2 = $un2

* check that each device pulled in the expected direction
if up_op1 < iq_op1 | up_on2 < iq_on2 | dn_op2 < iq_op2 | dn_on1 < iq_on1
  echo "ERROR: an output device carries less when it should pull"
  quit 1
end

* pulling current over quiescent, smallest of the four devices
let pull_mop1 = up_op1/iq_op1
let pull_mon2 = up_on2/iq_on2
let pull_mop2 = dn_op2/iq_op2
let pull_mon1 = dn_on1/iq_on1
let pull_ratio = pull_mop1
if pull_mon2 < pull_ratio
  let pull_ratio = pull_mon2
end
if pull_mop2 < pull_ratio
  let pull_ratio = pull_mop2
end
if pull_mon1 < pull_ratio
  let pull_ratio = pull_mon1
end

* least current of the device that lets go, over its quiescent current
let release_fraction = up_on1/iq_on1
if up_op2/iq_op2 < release_fraction
  let release_fraction = up_op2/iq_op2
end
if dn_on2/iq_on2 < release_fraction
  let release_fraction = dn_on2/iq_on2
end
if dn_op1/iq_op1 < release_fraction
  let release_fraction = dn_op1/iq_op1
end

print pull_mop1 pull_mon2 pull_mop2 pull_mon1
print pull_ratio release_fraction
.endc

.end
