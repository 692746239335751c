sawcol loop bench, pass two: loop gain in one held state

.include @column@
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include @probe@
.include $ROOT/benches/include/hold_sequencer.spice
.include $ROOT/benches/include/column_bench.spice
.include @holds@
.include $ROOT/benches/include/hold_nodes.spice

vlight light 0 {0.25n * (0.05 + 0.95 * fast)}
vrst rst_n_src 0 {vdd}
vfast fast_src 0 {fast*vdd}
vclken clk_en 0 {vdd}

.control
set num_threads=1
op

* Record the operating point for the check against the transient
echo "# operating point, @state@ state" > op_@state@.dat
foreach node outp outn col photodiode
  let value = v($node)
  echo "$node $&value" >> op_@state@.dat
end
let value = v(xpixel.fd)
echo "fd $&value" >> op_@state@.dat
foreach node cmc inp inn
  let value = v(xcolumn.xcore.$node)
  echo "$node $&value" >> op_@state@.dat
end
foreach node vcn ap an bp bn
  let value = v(xcolumn.xcore.xota.$node)
  echo "$node $&value" >> op_@state@.dat
end
foreach node lr ls fp fn
  let value = v(xcolumn.xcore.xsc.$node)
  echo "$node $&value" >> op_@state@.dat
end
foreach node rpt rpb rnt rnb
  let value = v(xcolumn.xcore.xcmfb.$node)
  echo "$node $&value" >> op_@state@.dat
end

* Inject at both OTA outputs, in antiphase for the differential loop and in
* phase for the common-mode loop. Each alter takes one parameter, because a
* second one on the same line is dropped.
foreach sign 180 0
  alter v.xcolumn.xcore.vprobe_p acmag=0.5
  alter v.xcolumn.xcore.vprobe_n acmag=0.5
  alter v.xcolumn.xcore.vprobe_n acphase=$sign
  alter i.xcolumn.xcore.iprobe_p acmag=0
  alter i.xcolumn.xcore.iprobe_n acmag=0
  ac dec 40 1 1g
  if $sign = 180
    let voltage_ratio = -(v(xcolumn.xcore.outp_ota) - v(xcolumn.xcore.outn_ota)) / (v(outp) - v(outn))
    set table = loop_@state@_diff.dat
  else
    let voltage_ratio = -(v(xcolumn.xcore.outp_ota) + v(xcolumn.xcore.outn_ota)) / (v(outp) + v(outn))
    set table = loop_@state@_cm.dat
  end
  set voltage_plot = $curplot

  alter v.xcolumn.xcore.vprobe_p acmag=0
  alter v.xcolumn.xcore.vprobe_n acmag=0
  alter i.xcolumn.xcore.iprobe_p acmag=0.5
  alter i.xcolumn.xcore.iprobe_n acmag=0.5
  alter i.xcolumn.xcore.iprobe_n acphase=$sign
  ac dec 40 1 1g
  if $sign = 180
    let forward = -(v.xcolumn.xcore.vprobe_p#branch - v.xcolumn.xcore.vprobe_n#branch)
  else
    let forward = -(v.xcolumn.xcore.vprobe_p#branch + v.xcolumn.xcore.vprobe_n#branch)
  end
  let current_ratio = -(forward - 1) / forward

  * Combine the two injections into the return ratio
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  set wr_singlescale
  wrdata $table gain_re gain_im
end
.endc
