sawcol column start-up from a 0 V supply in either mode, two columns on one sequencer

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Ramp the supply and references from 0 V in 10 us. The operating point is
* then taken at 0 V, so the first column starts with its capacitors empty.
.param supply_start=0 supply_rise=10u

* Dark rows
vlight light 0 0

* Reset until 20 us after the supply settles, in fast mode unless the run
* sets fast to 0
.param fast=1
vrst rst_n_src 0 pwl(0 0 30u 0 30.01u {vdd})
vfast fast_src 0 {fast*vdd}
vclken clk_en 0 {vdd}

* Second column, with its own supply and references and the same phases
vsupply_b vdd_b 0 pwl(0 0 {supply_rise} {vdd})
iiref_b vdd_b iref_b pwl(0 0 {supply_rise} 250n)
vvcm_b vcm_src_b 0 pwl(0 0 {supply_rise} 0.9)
rvcm_b vcm_src_b vcm_b 200
cvcm_b vcm_b 0 5p
xpixel_b vdd_b 0 col_pixel_b rs tg vdd_b photodiode_b sawcol_pixel
xphotodiode_b 0 photodiode_b sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perim}
fphotodiode_leak_b 0 photodiode_b vphotodiode_replica 1
cline_pixel_b col_pixel_b 0 0.5p
rline_b col_pixel_b col_b 500
cline_column_b col_b 0 0.5p
xcolumn_b vdd_b 0 col_b outp_b outn_b vcm_b iref_b rs_seq r s y az c1 c2 spd sawcol
cadc_p_b outp_b 0 2p
cadc_n_b outn_b 0 2p
.ic v(photodiode_b)={0.7*vdd} v(xpixel_b.fd)={0.75*vdd}

* Clamp both outputs of the second column to 0 V until reset is released
vclamp clamp 0 pwl(0 0 {supply_rise} {vdd} 30u {vdd} 30.01u 0)
xclamp_p outp_b clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_n outn_b clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Run to the third fall of smp, 87.5 us in fast mode and 1.16 ms in slow
.tran 20n {87.5u + (1 - fast) * 1072.5u} 0 200n

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(outp_b) v(outn_b) v(vcm_b) v(smp)
run

* Read the output common mode of both columns at the third smp fall
let t_smp = 0
meas tran t_smp when v(smp)=0.8 fall=3
meas tran outp_a find v(outp) at=t_smp
meas tran outn_a find v(outn) at=t_smp
meas tran vcm_a find v(vcm) at=t_smp
meas tran outp_clamped find v(outp_b) at=t_smp
meas tran outn_clamped find v(outn_b) at=t_smp
meas tran vcm_clamped find v(vcm_b) at=t_smp
let error_discharged = ((outp_a + outn_a) / 2 - vcm_a) * 1000
let error_clamped = ((outp_clamped + outn_clamped) / 2 - vcm_clamped) * 1000
let cm_error_discharged_mv = abs(error_discharged)
let cm_error_clamped_mv = abs(error_clamped)
echo "cm_error_discharged_mv = $&cm_error_discharged_mv"
echo "cm_error_clamped_mv = $&cm_error_clamped_mv"
let errors = vector(2)
let errors[0] = error_discharged
let errors[1] = error_clamped
let cm_error_mv = vecmax(abs(errors))
echo "cm_error_mv = $&cm_error_mv"
rusage trantime
.endc
.end
