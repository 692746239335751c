sawcol small-signal benches, pass one: column transient into the AZ and Y states

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Row 1 at about 175 mV, after the spare row
vlight light 0 0.25n
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 {fast*vdd}
vclken clk_en 0 {vdd}

* Damp the trapezoidal rule slightly. Undamped, it alternates from step to
* step at the 200 ns step of a quiet Y state and leaves 4 mV of false
* ripple on the outputs.
.option xmu=0.45

* Run through smp of row 1, 20 us a row in fast mode and 400 us in slow mode.
* tmax stays at the co-simulation delay, so no step is ever rejected.
.tran 20n {58u + (1 - fast) * 692u} 0 200n

.control
set num_threads=1
save v(outp) v(outn) v(col) v(vdd) v(rs) v(tg) v(r) v(s) v(y) v(az) v(c1) v(c2) v(spd) v(smp)
+ v(xcolumn.xcore.cmc) v(xcolumn.xcore.xota.vcn) v(xcolumn.xcore.inp) v(xcolumn.xcore.inn)
+ v(xcolumn.xcore.xota.ap) v(xcolumn.xcore.xota.an) v(xcolumn.xcore.xota.bp) v(xcolumn.xcore.xota.bn)
+ v(xcolumn.xcore.xsc.lr) v(xcolumn.xcore.xsc.ls) v(xcolumn.xcore.xsc.fp) v(xcolumn.xcore.xsc.fn)
+ v(xcolumn.xcore.xcmfb.rpt) v(xcolumn.xcore.xcmfb.rpb) v(xcolumn.xcore.xcmfb.rnt) v(xcolumn.xcore.xcmfb.rnb)
+ v(xpixel.fd) v(photodiode)
@guess_saves@
run

* Find the edges of row 1
let half = v(vdd)[0] / 2
meas tran t_r_fall when v(r)=$&half fall=2
meas tran t_s_rise when v(s)=$&half rise=2
meas tran t_s_fall when v(s)=$&half fall=2
meas tran t_smp_rise when v(smp)=$&half rise=2
meas tran t_smp_fall when v(smp)=$&half fall=2
meas tran t_az_fall when v(az)=$&half fall=2

* Take each state a quarter tick before its phase falls
let t_az = t_s_fall - (t_s_fall - t_s_rise) / 48
let t_y = t_smp_fall - (t_smp_fall - t_smp_rise) / 76
let window = 1u
echo "t_r_fall $&t_r_fall" > timing.dat
echo "t_s_fall $&t_s_fall" >> timing.dat
echo "t_az_fall $&t_az_fall" >> timing.dat
echo "t_smp_fall $&t_smp_fall" >> timing.dat
echo "t_az $&t_az" >> timing.dat
echo "t_y $&t_y" >> timing.dat
echo "window $&window" >> timing.dat

* Name the inner nodes as the records do
let fd = v(xpixel.fd)
let cmc = v(xcolumn.xcore.cmc)
let vcn = v(xcolumn.xcore.xota.vcn)
let ap = v(xcolumn.xcore.xota.ap)
let an = v(xcolumn.xcore.xota.an)
let bp = v(xcolumn.xcore.xota.bp)
let bn = v(xcolumn.xcore.xota.bn)
let inp = v(xcolumn.xcore.inp)
let inn = v(xcolumn.xcore.inn)
let lr = v(xcolumn.xcore.xsc.lr)
let ls = v(xcolumn.xcore.xsc.ls)
let fp = v(xcolumn.xcore.xsc.fp)
let fn = v(xcolumn.xcore.xsc.fn)
let rpt = v(xcolumn.xcore.xcmfb.rpt)
let rpb = v(xcolumn.xcore.xcmfb.rpb)
let rnt = v(xcolumn.xcore.xcmfb.rnt)
let rnb = v(xcolumn.xcore.xcmfb.rnb)

* Write the held values of each state. Every analog node also gets the
* means of both halves of the window before the state and its lowest and
* highest value there, so that a node which still rings can be told from
* one that drifts.
let times = vector(2)
let times[0] = t_az
let times[1] = t_y
let index = 0
foreach record held_az.dat held_y.dat
  let t_state = times[index]
  let t_start = t_state - window
  let t_middle = t_state - window / 2
  let index = index + 1
  echo "# held values" > $record
  foreach node rs tg r s y az c1 c2 spd smp
    meas tran value find v($node) at=$&t_state
    echo "$node $&value" >> $record
  end
  foreach node outp outn col photodiode fd cmc vcn ap an bp bn inp inn lr ls fp fn rpt rpb rnt rnb
    meas tran value find v($node) at=$&t_state
    meas tran early avg v($node) from=$&t_start to=$&t_middle
    meas tran late avg v($node) from=$&t_middle to=$&t_state
    meas tran lowest min v($node) from=$&t_start to=$&t_state
    meas tran highest max v($node) from=$&t_start to=$&t_state
    echo "$node $&value" >> $record
    echo "window.$node $&early $&late $&lowest $&highest" >> $record
  end
end
@guess_writes@
.endc
