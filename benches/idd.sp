sawcol column supply current, one fast row and one slow row

.include $ROOT/spice/sawcol.spice
.include $ROOT/spice/sawcol_core.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/column_bench.spice

* Photocurrent in nA for mid-scale rows. TG is high for 2 us in either
* mode, so both modes take the same light.
vlight light_nA 0 pwl(0 0 40u 0 40.01u 0.25)
elight light 0 light_nA 0 1n

* Reset for 20 us, then fast rows 1 and 2. The speed pin falls inside row 2,
* so row 3 starts slow and is spare, and row 4 is measured.
vrst rst_n_src 0 pwl(0 0 20u 0 20.01u {vdd})
vfast fast_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
vclken clk_en 0 {vdd}

.control
set num_threads=1
save vsupply#branch v(rs) v(spd)
tran 100n 866.5u 0 200n

* Time the measured rows from their RS edges
let t_fast = 0
let t_slow = 0
meas tran t_fast when v(rs)=0.8 rise=2
meas tran t_slow when v(rs)=0.8 rise=4
let t_fast_end = t_fast + 20e-6
let t_slow_end = t_slow + 400e-6
meas tran spd_fast find v(spd) at=t_fast
meas tran spd_slow find v(spd) at=t_slow

* Average the current from vdd over each whole row
meas tran supply_fast avg i(vsupply) from=$&t_fast to=$&t_fast_end
meas tran supply_slow avg i(vsupply) from=$&t_slow to=$&t_slow_end

* Print the figures only where the rows ran in the expected modes
if spd_fast < 0.8 or spd_slow > 0.8
  echo "error: spd reads $&spd_fast V in the fast row and $&spd_slow V in the slow row"
else
  let fast_ua = -supply_fast * 1e6
  let slow_ua = -supply_slow * 1e6
  echo "fast_ua = $&fast_ua"
  echo "slow_ua = $&slow_ua"
end
rusage trantime
.endc
.end
