sawcol model block run: sampling and offset capacitors from AC current

.include $ROOT/spice/sawcol_core.spice

* One core for each capacitor, with the switch that reaches its free plate
* closed and every other switch open. The OTA's bias lines are tied off, so
* its outputs are driven by sources alone. Both inputs are held by sources,
* and the AC current of the one on the capacitor's plate gives the
* capacitance together with every coupling of the drawn network onto it.
vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
vhigh high 0 {vdd}

* C_R: R closed, column driven
vcol_r col_r 0 dc 0.7 ac 1
xr vdd 0 col_r vcm vcm vcm high 0 0 0 0 0 0 vdd sawcol_core
vinn_r xr.inn 0 0.9
vinp_r xr.inp 0 0.9

* C_S: S closed, column driven
vcol_s col_s 0 dc 0.7 ac 1
xs vdd 0 col_s vcm vcm vcm 0 high 0 0 0 0 0 vdd sawcol_core
vinn_s xs.inn 0 0.9
vinp_s xs.inp 0 0.9

* C_FN and C_FP: Y closed, one output driven each
vout_fn out_fn 0 dc 0.9 ac 1
xfn vdd 0 vcm vcm out_fn vcm 0 0 high 0 0 0 0 vdd sawcol_core
vinn_fn xfn.inn 0 0.9
vinp_fn xfn.inp 0 0.9
vout_fp out_fp 0 dc 0.9 ac 1
xfp vdd 0 vcm vcm vcm out_fp 0 0 high 0 0 0 0 vdd sawcol_core
vinn_fp xfp.inn 0 0.9
vinp_fp xfp.inp 0 0.9

.control
set num_threads=1
ac lin 1 10k 10k

* Write each holding source's current as frequency, real and imaginary part
let frequency = real(frequency)
echo "# capacitor, frequency in Hz, current in A" > caps.dat
foreach source vinn_r vinp_s vinn_fn vinp_fp
  let current = i($source)
  let current_real = real(current)
  let current_imaginary = imag(current)
  echo "$source $&frequency $&current_real $&current_imaginary" >> caps.dat
end
.endc
