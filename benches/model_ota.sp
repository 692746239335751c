sawcol model block run: OTA gain, bandwidth, offset and slew rate in slow mode

* Bias currents and loads as in the OTA's own AC bench, at the slow
* mode's tenth of the fast currents
.param ib=0.1u
vsupply vdd 0 {vdd}
vvcm vcm 0 0.9

* AZ connection: each output into the opposite input through the AZ
* switch's 8 kOhm, with the input node's 2 pF. The probes between the
* inputs and their gates break the loop for the AC run.
iibn_az 0 ibn_az {ib}
iibp_az ibp_az 0 {ib}
xota_az vdd 0 azgp azgn azop azon azcmc vcm ibn_az ibp_az sawcol_ota
razp azop azxn 8k
razn azon azxp 8k
cazn azxn 0 2p
cazp azxp 0 2p
vazp azgp azxp dc 0 ac 0.5
vazn azgn azxn dc 0 ac -0.5
cloadp_az azop 0 2.2p
cloadn_az azon 0 2.2p
ecm_az azcmc 0 poly(3) vcm 0 azop 0 azon 0 -0.9 1 0.5 0.5

* Y connection for the slew rate: 1 pF feedback through 8 kOhm, and a
* 350 mV differential step into 1 pF on each input. The gigaohm resistors
* only give the floating inputs a DC path.
iibn_y 0 ibn_y {ib}
iibp_y ibp_y 0 {ib}
xota_y vdd 0 yinp yinn yop yon ycmc vcm ibn_y ibp_y sawcol_ota
rswp yop yfbp 8k
rswn yon yfbn 8k
cfn yfbp yinn 1p
cfp yfbn yinp 1p
rfn yop yinn 10G
rfp yon yinp 10G
rinn yinn vcm 8.33G
rinp yinp vcm 8.33G
cparn yinn 0 0.2p
cparp yinp 0 0.2p
vstepn ystepn 0 pwl(0 0 2u 0 2.001u -0.175 30u -0.175 30.001u 0)
vstepp ystepp 0 pwl(0 0 2u 0 2.001u 0.175 30u 0.175 30.001u 0)
cstepn ystepn yinn 1p
cstepp ystepp yinp 1p
cloadp_y yop 0 2.2p
cloadn_y yon 0 2.2p
ecm_y ycmc 0 poly(3) vcm 0 yop 0 yon 0 -0.9 1 0.5 0.5

.nodeset v(xota_az.ap)=1.0 v(xota_az.an)=1.0 v(xota_az.bp)=0.55 v(xota_az.bn)=0.55 v(xota_az.fp)=1.25 v(xota_az.fn)=1.25 v(xota_az.tail)=0.45
.nodeset v(xota_y.ap)=1.0 v(xota_y.an)=1.0 v(xota_y.bp)=0.55 v(xota_y.bn)=0.55 v(xota_y.fp)=1.25 v(xota_y.fn)=1.25 v(xota_y.tail)=0.45
.nodeset v(azop)=0.9 v(azon)=0.9 v(azxp)=0.9 v(azxn)=0.9 v(yop)=0.9 v(yon)=0.9 v(yinp)=0.9 v(yinn)=0.9

.control
set num_threads=1

* Offset: the AZ connection's differential output
op
let vd_az = v(azop) - v(azon)
echo "vd_az $&vd_az" > ota.dat

* Loop gain of the AZ connection, written as frequency, real and imaginary
* part
ac dec 20 1 100meg
let loop = -(v(azxp) - v(azxn)) / (v(azgp) - v(azgn))
wrdata ota_loop.dat real(loop) imag(loop)

* Slew rate of the differential output, rising and falling, from the
* times at which it has made 20 and 60 percent of its 350 mV step. Those
* are clear of the edge's feedthrough at the start and of the linear tail.
tran 5n 60u 0 5n
let vd = v(yop) - v(yon)
meas tran rise_20 when vd=0.07 rise=1
meas tran rise_60 when vd=0.21 rise=1
meas tran fall_20 when vd=0.28 fall=1
meas tran fall_60 when vd=0.14 fall=1
meas tran vd_high find vd at=29u
meas tran vd_low find vd at=58u
echo "rise $&rise_20 $&rise_60" >> ota.dat
echo "fall $&fall_20 $&fall_60" >> ota.dat
echo "step $&vd_high $&vd_low" >> ota.dat
.endc
