sawcol column mode changes, speed pin glitch and reset during Y

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Mid-scale photocurrent in nA, the same in both modes
vlight light_nA 0 pwl(0 0 40u 0 40.01u 0.25)
elight light 0 light_nA 0 1n

* Speed pin: fast to slow at tick 44 of row 2, slow to fast at tick 44 of
* the slow row 3, and a 200 ns glitch across a clock edge in Y of row 5
vfast fast_src 0 pwl(0 {vdd} 51.75u {vdd} 51.76u 0 280.75u 0 280.76u {vdd}
+ 494.85u {vdd} 494.86u 0 495.05u 0 495.06u {vdd})

* Reset for 20 us at the start, and again for 2 us inside Y of row 6
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd} 514u {vdd} 514.01u 0 516u 0 516.01u {vdd})
vclken clk_en 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(col) v(r) v(s) v(smp) v(spd) v(vcm)
tran 20n 553.5u 0 200n

* Rows read after each event and the speed each must run at. Row 6 is cut
* short by the reset and has no output. Rows 3, 4, 5 and 7 are the first
* sampled rows after each event, and the common-mode error is the worst of
* every row read.
let rows = vector(6)
let speeds = vector(6)
let rows[0] = 2
let rows[1] = 3
let rows[2] = 4
let rows[3] = 5
let rows[4] = 7
let rows[5] = 8
let speeds[0] = 1
let speeds[1] = 0
let speeds[2] = 1
let speeds[3] = 1
let speeds[4] = 1
let speeds[5] = 1
let errors = vector(6)
let cm_errors = vector(6)
let good = 1
let index = 0
while index < 6
  let row = rows[index]
  let speed = speeds[index]
  let t_r = 0
  let t_s = 0
  let t_smp = 0
  meas tran t_r when v(r)=0.8 fall=$&row
  meas tran t_s when v(s)=0.8 fall=$&row
  meas tran t_smp when v(smp)=0.8 fall=$&row
  * Read the column 2 ns ahead of the fall, before the switch's own kick
  let t_reset_read = t_r - 2n
  let t_signal_read = t_s - 2n
  meas tran v_reset find v(col) at=t_reset_read
  meas tran v_signal find v(col) at=t_signal_read
  meas tran v_outp find v(outp) at=t_smp
  meas tran v_outn find v(outn) at=t_smp
  meas tran v_spd find v(spd) at=t_r
  meas tran v_vcm find v(vcm) at=t_smp
  let swing = v_reset - v_signal
  let errors[index] = (v_outp - v_outn) - swing
  let cm_errors[index] = (v_outp + v_outn) / 2 - v_vcm
  let error_now = errors[index] * 1000
  let cm_now = cm_errors[index] * 1000
  echo "row $&row: speed $&speed, swing $&swing V, output error $&error_now mV, common mode $&cm_now mV off vcm"
  let fast_now = v_spd gt 0.8
  if abs(fast_now - speed) > 0.5
    echo "error: row $&row ran at the wrong speed"
    let good = 0
  end
  let index = index + 1
end

if good = 1
  let error_mv = vecmax(abs(errors)) * 1000
  echo "error_mv = $&error_mv"
  let cm_error_mv = vecmax(abs(cm_errors)) * 1000
  echo "cm_error_mv = $&cm_error_mv"
end
rusage trantime
.endc
.end
