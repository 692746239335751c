* Column bench surroundings: supply, references, pixel, column line, ADC load

* Bench options. A deck can set any of them again after this include, and
* the later value wins. Ramps and switches sit at 1 s, past every run.
.param supply_start=1 supply_rise=1
.param clock_fast=0 clock_switch=1
.param tg_enable=1

* Supply and references, ramping from supply_start of their final values
vsupply vdd 0 pwl(0 {supply_start*vdd} {supply_rise} {vdd})
iiref vdd iref pwl(0 {supply_start*250n} {supply_rise} 250n)
vvcm vcm_src 0 pwl(0 {supply_start*0.9} {supply_rise} 0.9)
rvcm vcm_src vcm 200
cvcm vcm 0 5p

* Clock rate, 4 MHz until clock_switch and 8 MHz after it where clock_fast is 1
vrate clock_rate 0 pwl(0 0 {clock_switch} 0 {clock_switch+1n} {clock_fast*vdd})

* Sequencer, its pins driven through real source impedance
rrst rst_n_src rst_n 1k
rfast fast_src fast 1k
xseq rst_n fast clk_en clock_rate rs_seq tg_seq r s y az c1 c2 spd smp sawcol_sequencer_rate

* Row drivers to the pixel, TG held low where tg_enable is 0
rrs rs_seq rs 2k
crs rs 0 50f
etg tg_drive 0 tg_seq 0 {tg_enable}
rtg tg_drive tg 2k
ctg tg 0 50f

* Pixel, with its photodiode as a kit junction and a photocurrent. The
* row's charge is delivered while TG is high, so the small junction never
* saturates and each row's swing is set by the node light alone.
xpixel vdd 0 col_pixel rs tg vdd photodiode sawcol_pixel
xphotodiode 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
bphoto photodiode 0 i = v(light) * max(0, min(1, v(tg_drive) / {vdd}))

* Column line, 1 pF
cline_pixel col_pixel 0 0.5p
rline col_pixel col 500
cline_column col 0 0.5p

* Column under test
xcolumn vdd 0 col outp outn vcm iref r s y az c1 c2 spd sawcol

* ADC sampling capacitors
cadc_p outp 0 2p
cadc_n outn 0 2p

* Start the photodiode part-way up, rather than at the 0 V of a plain
* operating point. The spare row's transfer then lifts it to the TG barrier
* while the floating diffusion stays above that barrier, so every later
* transfer is complete and a dark row reads about 0 V.
.ic v(photodiode)={0.7*vdd}

* Start the floating diffusion near its reset level too. From 0 V the
* column would rise under it at the first reset and bootstrap it above vdd,
* where the reset device cannot pull it back.
.ic v(xpixel.fd)={0.75*vdd}
