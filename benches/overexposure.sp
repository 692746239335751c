sawcol column recovery from an overexposed row, in either mode

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Read rows 1 and 3 from the bench's own pixel, lit for a fifth of full
* scale, and row 2 from a second pixel on the column, lit for ten times full
* scale. In an array the row after an overexposed one is another pixel, with
* its own floating diffusion. Light is in nA, and its charge arrives while
* TG is high, 2 us in either mode.
.param fast=1
.param light_normal=0.08 light_over=4.1
.param row_time={20u + (1 - fast) * 380u}
vlight light_nA 0 {light_normal}
elight light 0 light_nA 0 1n
vlight_over light_over_nA 0 pwl(0 0 {20.5u + row_time} 0
+ {20.51u + row_time} {light_over} {20.5u + 2 * row_time} {light_over}
+ {20.51u + 2 * row_time} 0)
elight_over light_over 0 light_over_nA 0 1n

* Hand row 2 to the second pixel. Both pixels take RS and TG every row, and
* select changes between the previous row's Y and the next RS.
.param deselect_start={20.5u + row_time} deselect_end={20.5u + 2 * row_time}
bselect_over select_over_drive 0 v = v(vdd) * (1 - v(select))
rsel_over select_over_drive sel_over 2k
csel_over sel_over 0 50f
xpixel_over vdd 0 col_pixel rs tg sel_over photodiode_over sawcol_pixel

* Photodiode of the second pixel, as the first
xphotodiode_over 0 photodiode_over sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perim}
fphotodiode_leak_over 0 photodiode_over vphotodiode_replica 1
bphoto_over photodiode_over 0 i = (v(light_over) * max(0, min(1, v(tg_drive) / {vdd}))
+ + {dark_60c} * exp(-13000 * (1 / (temper + 273.15) - 1 / 333.15)))
+ * (1 - exp(-max(v(photodiode_over), 0) / 0.05))
.ic v(photodiode_over)={0.7*vdd} v(xpixel_over.fd)={0.75*vdd}

* Reset for 20 us, in fast mode unless the run sets fast to 0
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 {fast*vdd}
vclken clk_en 0 {vdd}

* Run to the fall of smp in row 3
.tran 20n {20.7u + 2 * row_time + (1 - fast) * 325u + fast * 16.25u + 1u} 0 200n

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(col) v(r) v(s) v(y) v(smp) v(photodiode_over)
run

* Read the overexposed row's output common mode when the ADC samples it
let t_smp = 0
meas tran t_smp when v(smp)=0.8 fall=2
meas tran t_y when v(y)=0.8 rise=2
meas tran outp_over find v(outp) at=t_smp
meas tran outn_over find v(outn) at=t_smp
meas tran vcm_over find v(vcm) at=t_smp
meas tran swing_reset find v(col) when v(r)=0.8 fall=2
meas tran swing_signal find v(col) when v(s)=0.8 fall=2
let over_swing_mv = (swing_reset - swing_signal) * 1000
let cm_error_mv = abs((outp_over + outn_over) / 2 - vcm_over) * 1000
echo "overexposed row: swing $&over_swing_mv mV on the column"
echo "cm_error_mv = $&cm_error_mv"

* Read the largest common-mode error over the overexposed row's Y
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_high max cm from=t_y to=t_smp
meas tran cm_low min cm from=t_y to=t_smp
let peaks = vector(2)
let peaks[0] = abs(cm_high)
let peaks[1] = abs(cm_low)
let cm_peak_mv = vecmax(peaks) * 1000
echo "cm_peak_mv = $&cm_peak_mv"

* Read the first normal row after it
let t_r = 0
let t_s = 0
let t_smp3 = 0
meas tran t_r when v(r)=0.8 fall=3
meas tran t_s when v(s)=0.8 fall=3
meas tran t_smp3 when v(smp)=0.8 fall=3
* Read the column 2 ns ahead of the fall, before the switch's own kick
let t_reset_read = t_r - 2n
let t_signal_read = t_s - 2n
meas tran v_reset find v(col) at=t_reset_read
meas tran v_signal find v(col) at=t_signal_read
meas tran v_outp find v(outp) at=t_smp3
meas tran v_outn find v(outn) at=t_smp3
let swing = v_reset - v_signal
let recovery_error_mv = abs((v_outp - v_outn) - swing) * 1000
echo "row 3: swing $&swing V"
echo "recovery_error_mv = $&recovery_error_mv"

* Report how low the overexposed photodiode went
meas tran photodiode_min min v(photodiode_over)
echo "photodiode_min_v = $&photodiode_min"
rusage trantime
.endc
.end
