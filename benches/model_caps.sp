sawcol model block run: sampling and offset capacitors from AC current

* One switch-capacitor network for each capacitor, with the switch that
* reaches its free plate closed and every other switch open. The
* capacitor's plate on the OTA side is held by a source whose AC current
* gives the capacitance.
vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
vhigh high 0 {vdd}

* C_R: R closed, column driven
vcol_r col_r 0 dc 0.7 ac 1
vinn_r inn_r 0 0.9
vinp_r inp_r 0 0.9
xr vdd 0 col_r vcm inp_r inn_r vcm vcm high 0 0 0 sawcol_sc

* C_S: S closed, column driven
vcol_s col_s 0 dc 0.7 ac 1
vinn_s inn_s 0 0.9
vinp_s inp_s 0 0.9
xs vdd 0 col_s vcm inp_s inn_s vcm vcm 0 high 0 0 sawcol_sc

* C_FN and C_FP: Y closed, one output driven each
vout_fn out_fn 0 dc 0.9 ac 1
vinn_fn inn_fn 0 0.9
vinp_fn inp_fn 0 0.9
xfn vdd 0 vcm vcm inp_fn inn_fn out_fn vcm 0 0 high 0 sawcol_sc
vout_fp out_fp 0 dc 0.9 ac 1
vinn_fp inn_fp 0 0.9
vinp_fp inp_fp 0 0.9
xfp vdd 0 vcm vcm inp_fp inn_fp vcm out_fp 0 0 high 0 sawcol_sc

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
