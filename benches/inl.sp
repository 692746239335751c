sawcol column linearity, slow rows from about 1 mV to 350 mV

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Photocurrent of each row in nA, taken during the 40 us of a slow TG. Row 1
* is the spare and rows 2 to 9 are measured. Each level is set between the
* rows, away from TG.
.param light_row2=0     light_row3=0.0035 light_row4=0.007  light_row5=0.0105
.param light_row6=0.014 light_row7=0.0175 light_row8=0.021  light_row9=0.025
vlight light_nA 0 pwl(0 0 420u 0 420.01u {light_row2} 820u {light_row2} 820.01u {light_row3}
+ 1220u {light_row3} 1220.01u {light_row4} 1620u {light_row4} 1620.01u {light_row5}
+ 2020u {light_row5} 2020.01u {light_row6} 2420u {light_row6} 2420.01u {light_row7}
+ 2820u {light_row7} 2820.01u {light_row8} 3220u {light_row8} 3220.01u {light_row9})
elight light 0 light_nA 0 1n

* Reset for 20 us, slow mode from the start
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 0
vclken clk_en 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(col) v(r) v(s) v(smp)
tran 100n 3547u 0 200n

* Read rows 2 to 9
echo "# swing on the column and differential output, V" > inl.dat
let row = 2
while row <= 9
  let t_r = 0
  let t_s = 0
  let t_smp = 0
  meas tran t_r when v(r)=0.8 fall=$&row
  meas tran t_s when v(s)=0.8 fall=$&row
  meas tran t_smp when v(smp)=0.8 fall=$&row
  meas tran v_reset find v(col) at=t_r
  meas tran v_signal find v(col) at=t_s
  meas tran v_outp find v(outp) at=t_smp
  meas tran v_outn find v(outn) at=t_smp
  let swing = v_reset - v_signal
  let vout = v_outp - v_outn
  let error_mv = (vout - swing) * 1000
  echo "row $&row: swing $&swing V, output $&vout V, error $&error_mv mV"
  echo "point $&swing $&vout" >> inl.dat
  let row = row + 1
end

* Report the lowest column level over the measured rows
meas tran col_min_v min v(col) from=420u to=3547u
echo "col_min_v = $&col_min_v"
rusage trantime
.endc
.end
