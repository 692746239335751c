sawcol noise bench, pass two: noise spectra in one held state

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/hold_sequencer.spice
.include $ROOT/benches/include/column_bench.spice
.include @holds@
.include $ROOT/benches/include/hold_nodes.spice

* The noise analysis needs an input source with an AC value
vlight light 0 {0.25n * (0.05 + 0.95 * fast)} ac 1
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

* Write the spectrum of each sampled difference, and every device's share
* of it as an ASCII raw file
set wr_singlescale
set filetype=ascii
noise v(outp,outn) vlight dec 20 1 1g 1
setplot noise1
wrdata noise_@state@_output.dat onoise_spectrum
write noise_@state@_output.raw all
noise v(xcolumn.xcore.inp,xcolumn.xcore.inn) vlight dec 20 1 1g 1
setplot noise3
wrdata noise_@state@_inputs.dat onoise_spectrum
write noise_@state@_inputs.raw all
noise v(col,xcolumn.xcore.inp) vlight dec 20 1 1g 1
setplot noise5
wrdata noise_@state@_column.dat onoise_spectrum
write noise_@state@_column.raw all
.endc
