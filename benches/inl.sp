sawcol column linearity, slow rows from the dark level to 350 to 380 mV

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

.include $ROOT/benches/include/calibrated_light.spice

* Read the dark level on row 2, after a dark spare row, because a row
* after a bright one carries some of its charge (up to a third of a row's
* swing at ff, 85 C). For the same reason rows 3 and 4 are lit alike, and
* rows 4 and 5 calibrate. Rows 6 to 11 then step down from 375 to 50 mV.
.param calibration_light=0.44n calibration_start=1220u calibration_end=1620u
.param calibration2_start=1620u calibration2_end=2020u calibration2_target=0.375
.param light_from=820u
vtarget target 0 pwl(0 0.375 2420u 0.375 2420.01u 0.29 2820u 0.29 2820.01u 0.23
+ 3220u 0.23 3220.01u 0.17 3620u 0.17 3620.01u 0.11 4020u 0.11 4020.01u 0.05)

* Reset for 20 us, slow mode from the start
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 0
vclken clk_en 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(col) v(r) v(s) v(smp) v(xcolumn.xbias.sink_gate) v(held_reset) v(held_signal) v(held2_reset) v(held2_signal)
tran 100n 4347u 0 200n

* Check the calibration rows, which set the light of every later row
meas tran held_reset_v find v(held_reset) at=2020u
meas tran held_signal_v find v(held_signal) at=2020u
meas tran held2_reset_v find v(held2_reset) at=2020u
meas tran held2_signal_v find v(held2_signal) at=2020u
let calibration_swing = held_reset_v - held_signal_v
let calibration2_swing = held2_reset_v - held2_signal_v
echo "calibration rows: swings $&calibration_swing V and $&calibration2_swing V"
if calibration_swing < 0.1 or calibration2_swing < 0.1
  echo "error: a calibration row swings too little to set the light"
end

* Read row 2 and rows 6 to 11
echo "# swing on the column and differential output, V" > inl.dat
let row = 2
while row <= 11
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
  let swing = v_reset - v_signal
  let vout = v_outp - v_outn
  let error_mv = (vout - swing) * 1000
  echo "row $&row: swing $&swing V, output $&vout V, error $&error_mv mV"
  echo "point $&swing $&vout" >> inl.dat
  let row = row + 1
  if row = 3
    let row = 6
  end
end

* Droop of the held sink gate from R's fall to S's fall of the dark row,
* where the column hardly moves and couples nothing onto the gate
meas tran t_r when v(r)=0.8 fall=2
meas tran t_s when v(s)=0.8 fall=2
meas tran gate_reset find v(xcolumn.xbias.sink_gate) at=t_r
meas tran gate_signal find v(xcolumn.xbias.sink_gate) at=t_s
let hold_droop_uv = abs(gate_reset - gate_signal) * 1e6
echo "hold_droop_uv = $&hold_droop_uv"

* Report the lowest column level over the measured rows
meas tran col_min_v min v(col) from=420u to=4347u
echo "col_min_v = $&col_min_v"
rusage trantime
.endc
.end
