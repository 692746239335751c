sawcol column settling, 350 mV rows at 4 MHz and 8 MHz with Y stretched

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Switch the clock to 8 MHz at 60.01 us, inside the first stretch and just
* after a rising edge of the free-running clock. Its rising edges then fall
* on 60.13 us plus whole periods of 125 ns.
.param clock_fast=1 clock_switch=60.01u

* Photocurrent in nA, raised at 8 MHz where TG is high for half as long
vlight light_nA 0 pwl(0 0 40u 0 40.01u 0.58 66u 0.58 66.01u 0.82)
elight light 0 light_nA 0 1n

* Reset for 20 us, fast mode
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 {vdd}

* Stop the clock between ticks 65 and 66 of row 2 (4 MHz) and of row 4
* (8 MHz), so smp falls on time and Y stays high until the clock restarts.
* Each stop must come after the edge of tick 65 and before that of tick 66,
* a window of one clock period.
vclken clk_en 0 pwl(0 {vdd} 57.1u {vdd} 57.11u 0 65.15u 0 65.16u {vdd}
+ 85.16u {vdd} 85.17u 0)

.control
set num_threads=1
save v(outp) v(outn) v(col) v(r) v(s) v(smp) v(y)
* Keep the step at 100 ns or less. At 8 MHz the sequencer delay of 200 ns
* spans more than one clock, and with 200 ns steps a phase edge was lost.
tran 20n 93.4u 0 100n

* Read row 2 at 4 MHz and row 4 at 8 MHz
let good = 1
let rows = vector(2)
let rows[0] = 2
let rows[1] = 4
let final_times = vector(2)
let final_times[0] = 65.1e-6
let final_times[1] = 93.3e-6
let index = 0
echo "# sampled and final differential output, V" > settle.dat
while index < 2
  let row = rows[index]
  let t_final = final_times[index]
  let t_smp_fall = 0
  let t_smp_rise = 0
  let t_r_fall = 0
  let t_s_fall = 0
  meas tran t_smp_fall when v(smp)=0.8 fall=$&row
  meas tran t_smp_rise when v(smp)=0.8 rise=$&row
  meas tran t_r_fall when v(r)=0.8 fall=$&row
  meas tran t_s_fall when v(s)=0.8 fall=$&row
  meas tran v_reset find v(col) at=t_r_fall
  meas tran v_signal find v(col) at=t_s_fall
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
  else
    let width_expected = 2.375
    set record = settle_8m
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
  let index = index + 1
end

* Leave no record for the post step when a check failed
if good = 0
  echo "# checks failed, figures void" > settle.dat
end
rusage trantime
.endc
.end
