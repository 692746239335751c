sawcol model block run: column held at one level for both samples, slow rows

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Hold TG low and the light off, so the pixel's follower holds the column
* at its reset level through both samples
.param tg_enable=0
vlight light 0 0

* Reset for 20 us, slow mode from the start
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 0
vclken clk_en 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(col) v(r) v(s) v(smp)
tran 100n 1150u 0 200n

* Read rows 2 and 3
echo "# row, falls of R, S and smp in s, column at R and S and outputs at smp in V" > rows.dat
let row = 2
while row <= 3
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
  echo "row $&row $&t_r $&t_s $&t_smp $&v_reset $&v_signal $&v_outp $&v_outn" >> rows.dat
  let row = row + 1
end
rusage trantime
.endc
