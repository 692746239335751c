* Column bench surroundings: supply, references, pixel, column line, ADC load

* Bench options. A deck can set any of them again after this include, and
* the later value wins. Ramps and switches sit at 1 s, past every run.
.param supply_start=1 supply_rise=1
.param clock_fast=0 clock_switch=1
.param tg_enable=1
.param rs_start=1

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

* Pixel, selected for the whole run unless a deck hands some rows to
* another pixel on the column
.param deselect_start=1 deselect_end=2
vselect select 0 pwl(0 1 {deselect_start} 1 {deselect_start+1n} 0 {deselect_end} 0 {deselect_end+1n} 1)
bselect select_drive 0 v = v(vdd) * v(select)
rsel select_drive sel 2k
csel sel 0 50f
xpixel vdd 0 col_pixel rs tg sel photodiode sawcol_pixel

* Photodiode, a pinned photodiode seen from its transfer gate. A fully
* depleted photodiode holds little charge below the gate's barrier, so a
* small kit junction gives its capacitance. Each row's charge is delivered
* while TG is high, so the junction never has to store a row.
*
* The junction is drawn as area alone. The kit's sidewall term (php 0.2,
* fc 0.5) has a charge that breaks beyond 0.1 V of forward bias in ngspice,
* and the time step then collapses to femtoseconds. The fall of TG after an
* overexposed row leaves the photodiode there. An area of 0.32 um2 gives the
* capacitance that 0.25 um2 with its 2 um edge had, within 6% from 0 to 1.3 V.
.param photodiode_area=0.32 photodiode_perim=0
xphotodiode 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perim}

* Cancel the junction's own leakage, 2 pA/um2 at ff and 85 C, which no
* pinned photodiode has. An equal junction held in reverse bias draws the
* same saturation current at every corner, and that current is fed back.
xphotodiode_replica 0 photodiode_replica sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perim}
vphotodiode_replica photodiode_bias photodiode_replica 0
vphotodiode_bias photodiode_bias 0 {0.6*vdd}
fphotodiode_leak 0 photodiode vphotodiode_replica 1

* Dark current, assumed 50 pA/cm2 at 60 C on a 10 um2 photodiode, with an
* activation energy of the band gap (1.12 eV), as "Effect and Limitation of
* Pinned Photodiode" (IEEE Trans. Electron Devices, 2015, abstract) finds for
* pinned photodiodes.
.param dark_60c=5e-18

* Light and dark current fall away over the last 50 mV above ground, where
* the well is full. An ideal source would push on into a forward-biased
* junction and stop the run.
bphoto photodiode 0 i = (v(light) * max(0, min(1, v(tg_drive) / {vdd}))
+ + {dark_60c} * exp(-13000 * (1 / (temper + 273.15) - 1 / 333.15)))
+ * (1 - exp(-max(v(photodiode), 0) / 0.05))

* Column line, 1 pF
cline_pixel col_pixel 0 0.5p
rline col_pixel col 500
cline_column col 0 0.5p

* Hold the column's RS input high for the operating point and the first
* microsecond, so the sink's held gate starts at its tracking level, as
* earlier rows would leave it. Otherwise the operating point leaves that
* gate near 0 V, and the column and the floating diffusion move under the
* first rows. A deck that ramps the supply from 0 V gets no such pulse, nor
* does one that sets rs_start to 0.
vrs_start rs_start_drive 0 pwl(0 {rs_start*supply_start*vdd} 1u {rs_start*supply_start*vdd} 1.001u 0)
brs_column rs_column 0 v = max(v(rs_seq), v(rs_start_drive))

* Column under test
xcolumn vdd 0 col outp outn vcm iref rs_column r s y az c1 c2 spd sawcol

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
