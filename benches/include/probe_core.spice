* Probed schematic core for loop-gain runs

* Core with a series voltage probe and a shunt current probe on each OTA
* output. Every source is zero until a deck alters it. The loop bench
* probes the extracted core itself, and uses this copy only when its
* netlist holds no extracted core (signoff sim --schematic).
.subckt sawcol_core_probe vdd vss col vcm outp outn r s y az c1 c2 ibn ibp
xota vdd vss inp inn outp_ota outn_ota cmc vcm ibn ibp sawcol_ota
xcmfb vdd vss outp outn vcm vcm cmc c1 c2 sawcol_cmfb
xsc vdd vss col vcm inp inn outp outn r s y az sawcol_sc

* probes, OTA side to core side
vprobe_p outp outp_ota dc 0 ac 0
vprobe_n outn outn_ota dc 0 ac 0
iprobe_p 0 outp_ota dc 0 ac 0
iprobe_n 0 outn_ota dc 0 ac 0

* Wiring from the extraction of the drawn core at commit 4550f2d, as the
* noise bench netlisted it at tt_27C_1v80 (Magic, capacitance only, so the
* same at every corner). The OTA's inner nets get no loads here. Each
* net's capacitor to vss is its extracted total less the couplings below.
* The rest of that total goes to the supplies, the phase lines and the OTA's
* inner nets, which the held deck treats as ground.
cw_inp inp vss 57.8f
cw_inn inn vss 58.2f
cw_outp outp vss 118.9f
cw_outn outn vss 109.7f
cw_cmc cmc vss 39.4f
cw_col col vss 27.9f
cw_vcm vcm vss 52.6f
cw_lr xsc.lr vss 46.4f
cw_ls xsc.ls vss 58.6f
cw_fp xsc.fp vss 52.6f
cw_fn xsc.fn vss 47.4f

* Couplings of 1 fF or more between the core's nets and the network's
* plates, largest first. That extraction also coupled each output to its
* folding node by 80 fF, the fringe of the Cc that the Miller capacitors
* replaced, so those two are left out until the core is drawn again.
cc_inp_ls inp xsc.ls 61.4f
cc_inn_fn inn xsc.fn 60.2f
cc_inn_lr inn xsc.lr 59.5f
cc_inp_fp inp xsc.fp 59.0f
cc_outn_outp outn outp 54.1f
cc_fn_lr xsc.fn xsc.lr 37.5f
cc_fp_ls xsc.fp xsc.ls 37.3f
cc_inn_inp inn inp 36.6f
cc_cmc_outp cmc outp 27.9f
cc_cmc_outn cmc outn 25.3f
cc_outp_vcm outp vcm 24.1f
cc_col_outn col outn 17.4f
cc_inn_vcm inn vcm 8.6f
cc_inp_vcm inp vcm 8.3f
cc_vcm_lr vcm xsc.lr 6.5f
cc_lr_ls xsc.lr xsc.ls 4.4f
cc_inn_fp inn xsc.fp 3.2f
cc_inn_ls inn xsc.ls 3.1f
cc_fn_fp xsc.fn xsc.fp 2.9f
cc_fp_lr xsc.fp xsc.lr 2.6f
cc_fn_ls xsc.fn xsc.ls 1.9f
cc_inp_lr inp xsc.lr 1.7f
cc_cmc_vcm cmc vcm 1.6f
cc_inp_fn inp xsc.fn 1.6f
cc_inn_outp inn outp 1.1f
cc_inp_outn inp outn 1.1f
.ends sawcol_core_probe
