sawcol column settling, 350 to 380 mV rows at 4 MHz and 8 MHz with Y stretched

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

.include $ROOT/benches/include/calibrated_light.spice

* Switch the clock to 8 MHz at 100.01 us, inside the first stretch and
* just after a rising edge of the free-running clock. Its rising edges then
* fall on 100.13 us plus whole periods of 125 ns.
.param clock_fast=1 clock_switch=100.01u

* Calibrate on rows 2 and 3, then aim rows 4 to 6 at 365 mV. At 8 MHz TG
* is high for half as long, so the target is doubled to give the same
* charge.
.param calibration_light=0.41n calibration_start=40u calibration_end=60u
.param calibration2_start=60u calibration2_end=80u calibration2_target=0.365
vtarget target 0 pwl(0 0.365 106u 0.365 106.01u 0.73)

* Reset for 20 us, fast mode
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 {vdd}

* Stop the clock between ticks 65 and 66 of row 4 (4 MHz) and of row 6
* (8 MHz), so smp falls on time and Y stays high until the clock restarts.
* Each stop must come after the edge of tick 65 and before that of tick 66,
* a window of one clock period.
vclken clk_en 0 pwl(0 {vdd} 97.1u {vdd} 97.11u 0 105.15u 0 105.16u {vdd}
+ 125.16u {vdd} 125.17u 0)

.control
set num_threads=1
save v(outp) v(outn) v(col) v(r) v(s) v(smp) v(y) v(held_reset) v(held_signal) v(held2_reset) v(held2_signal)
* Keep the step at 100 ns or less. At 8 MHz the sequencer delay of 200 ns
* spans more than one clock, and with 200 ns steps a phase edge was lost.
tran 20n 133.4u 0 100n

* Check the calibration rows, which set the light of every later row
let good = 1
meas tran held_reset_v find v(held_reset) at=80u
meas tran held_signal_v find v(held_signal) at=80u
meas tran held2_reset_v find v(held2_reset) at=80u
meas tran held2_signal_v find v(held2_signal) at=80u
let calibration_swing = held_reset_v - held_signal_v
let calibration2_swing = held2_reset_v - held2_signal_v
echo "calibration rows: swings $&calibration_swing V and $&calibration2_swing V"
if calibration_swing < 0.1 or calibration2_swing < 0.1
  echo "error: a calibration row swings too little to set the light"
  let good = 0
end

* Read row 4 at 4 MHz and row 6 at 8 MHz
let rows = vector(2)
let rows[0] = 4
let rows[1] = 6
let final_times = vector(2)
let final_times[0] = 105.1e-6
let final_times[1] = 133.3e-6
let index = 0
echo "# sampled and final differential output, and the swing on the column, V" > settle.dat
while index < 2
  let row = rows[index]
  let t_final = final_times[index]
  let t_smp_fall = 0
  let t_smp_rise = 0
  let t_r_fall = 0
  let t_s_fall = 0
  let t_y_rise = 0
  meas tran t_smp_fall when v(smp)=0.8 fall=$&row
  meas tran t_smp_rise when v(smp)=0.8 rise=$&row
  meas tran t_r_fall when v(r)=0.8 fall=$&row
  meas tran t_s_fall when v(s)=0.8 fall=$&row
  meas tran t_y_rise when v(y)=0.8 rise=$&row
  * Read the column 2 ns ahead of the fall, before the switch's own kick
  let t_reset_read = t_r_fall - 2n
  let t_signal_read = t_s_fall - 2n
  meas tran v_reset find v(col) at=t_reset_read
  meas tran v_signal find v(col) at=t_signal_read
  meas tran sampled_p find v(outp) at=t_smp_fall
  meas tran sampled_n find v(outn) at=t_smp_fall
  meas tran final_p find v(outp) at=$&t_final
  meas tran final_n find v(outn) at=$&t_final
  meas tran y_at_final find v(y) at=$&t_final
  let swing = v_reset - v_signal
  let sampled = sampled_p - sampled_n
  let final = final_p - final_n
  let width_us = (t_smp_fall - t_smp_rise) * 1e6
  let stretch_us = (t_final - t_smp_fall) * 1e6
  let deviation_mv = (sampled - final) * 1000

  * Check that the row ran at its clock rate and that Y was held
  if index = 0
    let width_expected = 4.75
    set record = settle_4m
    set window = window_4m
  else
    let width_expected = 2.375
    set record = settle_8m
    set window = window_8m
  end
  if abs(width_us - width_expected) > 0.05
    echo "error: row $&row has smp high for $&width_us us, expected $&width_expected us"
    let good = 0
  end
  if y_at_final < 0.8
    echo "error: Y of row $&row fell before the end of the stretch"
    let good = 0
  end
  if stretch_us < 5
    echo "error: row $&row is stretched by $&stretch_us us only"
    let good = 0
  end
  echo "row $&row: swing $&swing V, Y stretched $&stretch_us us, sampled $&sampled V, final $&final V, difference $&deviation_mv mV"
  echo "$record $&sampled $&final" >> settle.dat
  echo "swing $&swing" >> settle.dat
  echo "$window $&t_y_rise $&t_final" >> settle.dat
  let index = index + 1
end

* Write the differential output for the settling time
let output = v(outp) - v(outn)
set wr_singlescale
wrdata settle_trace.dat output

* Leave no record for the post step when a check failed
if good = 0
  echo "# checks failed, figures void" > settle.dat
end
rusage trantime
.endc
.end
