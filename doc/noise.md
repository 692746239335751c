# Noise estimate

The specification's noise row (at most 300 uV rms, input-referred, both modes at 85 C) is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench runs the column's transient into the AZ and Y states of row 1, holds each state at its transient operating point, runs `.noise` there, and weights each spectrum by the instants at which the readout stores it and reads it again. The signal gain is one, so the output-referred terms are also input-referred.

## Terms

| Term | Spectrum | Stored at | Read at | Weight |
|---|---|---|---|---|
| `y_output` | v(outp, outn) in the Y state | fall of AZ | fall of smp | 2 sin²(π f Δt) |
| `az_held` | v(inp, inn) in the AZ state | fall of AZ | fall of smp | 2 sin²(π f Δt) |
| `column_samples` | v(col, inp) in the AZ state | fall of R | fall of S | 4 sin²(π f Δt) |

Δt is taken from the transient of the run itself. In fast mode it is 5.0 us from AZ to smp and 5.5 us from R to S, and in slow mode 100 us and 8.5 us.

The column term is the difference of two samples of one stationary noise, so its weight is the usual 4 sin²(π f Δt), which cancels what the two samples share and doubles the power far above 1/Δt. The OTA's own noise is held on C_F when AZ opens and appears again at the ADC's sample, and its two spectra are nearly equal. Each of them therefore takes half of the difference weight. That is exact when the two are equal, it removes the low-frequency noise that the offset storage cancels, and far above 1/Δt it leaves each term at its plain integral. Every weight is averaged over each segment of the sweep (20 points a decade from 1 Hz to 1 GHz), so it stays right where the sweep is coarser than 1/Δt. The three terms add in power to `vn_in_uv`.

Known-answer tests for the weights are in `tests/smallsignal.test`: white noise far wider than 1/Δt keeps its power under the hold weight and gains a factor of two under the difference weight, a tone at 1/(2Δt) doubles its power under the hold weight, and far below 1/Δt the hold weight falls as 2(π f Δt)².

## Running the bench

    signoff sim signoff/sawcol.toml noise --corner tt_27C_1v80

This runs both modes at 85 C on the extracted core (capacitance only), which the bench lists as a cell. For each term the bench prints its value and the six devices that give most of it, each with its weighted share in uV. The full ranking is written to `noise_devices.dat` in each run's folder. The shares of all devices add in power to the term, and the bench fails when they differ from it by more than 2%. Note that the bias tree's repeated instances (`bias.msink1` to `bias.msink4`, for example) are ranked one by one, so a mirror of four units appears as four entries of half its total each.

Magic renumbers the core's devices, so on the extracted core they are ranked under their numbers (`core.x65` is `X65` in the extracted netlist), and a device of several fingers appears once per finger. The names in the tables by device below therefore come from a schematic run, which simulates `spice/sawcol_core.spice` in place of the extraction:

    signoff sim signoff/sawcol.toml noise --corner tt_27C_1v80 --schematic

The bench finds the kind of core in its netlist. For the extraction it maps the paths to the core's inner nodes onto the flat names (`xcolumn.xcore.xota.vcn` becomes `xcolumn.xcore.xota_vcn`), and it leaves out the decks' own copy of the core whenever the netlist brings one.

## Contributions

The first landing, run at tt and 85 C on the circuit of commit c9979dc with the bench's ranking (later committed as 57e871f):

| Mode | Term | uV | Largest devices (uV) |
|---|---|---|---|
| fast | y_output | 311 | ota.mns2 138, ota.mns1 134, ota.mpc2 125, ota.mpc1 121, ota.m1 93, ota.m2 93 |
| fast | az_held | 291 | ota.mns1 121, ota.mpc1 114, ota.mns2 111, ota.mpc2 104, ota.m2 69, ota.m1 68 |
| fast | column_samples | 1261 | bias.mpm 706, bias.mref 664, bias.mibp 484, ota.mbn 330, bias.mpout 239, bias.mpd 230 |
| fast | total | 1331 | |
| slow | y_output | 614 | ota.mns2 367, ota.mns1 331, ota.mpc2 212, ota.mpc1 190, ota.m1 95, ota.m2 94 |
| slow | az_held | 570 | ota.mns1 332, ota.mns2 311, ota.mpc1 195, ota.mpc2 181, ota.m2 71, ota.m1 70 |
| slow | column_samples | 688 | bias.mpm 313, ota.mbn 268, ota.mns2 226, bias.mibp 201, bias.mpout 165, bias.mpd 161 |
| slow | total | 1085 | |

The column term was the OTA's output common mode, sampled at R and at S. The bias mirrors' noise reached it almost unsuppressed, because the common-mode control device had little transconductance.

This version, commit 3760b6d, run with the command above at each corner (the two ss corners run at 85 C give the same figures):

| Corner | Mode | y_output | az_held | column_samples | Total (uV) |
|---|---|---|---|---|---|
| tt | fast | 293 | 279 | 463 | 615 |
| tt | slow | 452 | 421 | 433 | 754 |
| ss, 1.62 V | fast | 288 | 286 | 455 | 610 |
| ss, 1.62 V | slow | 448 | 426 | 421 | 749 |
| ff, 1.98 V | fast | 290 | 269 | 481 | 623 |
| ff, 1.98 V | slow | 424 | 382 | 451 | 727 |

| Corner | Mode | Term | Largest devices (uV) |
|---|---|---|---|
| tt | fast | y_output | ota.mns2 125, ota.mns1 125, ota.mpc2 111, ota.mpc1 111, ota.m2 92, ota.m1 92 |
| tt | fast | az_held | ota.mns1 112, ota.mpc1 104, ota.mns2 103, ota.mpc2 95, ota.m2 69, ota.m1 68 |
| tt | fast | column_samples | bias.mref 266, pixel.msf 125, sc.s.m1 94, ota.mns2 85, ota.mcx 81, ota.mcy 80 |
| tt | slow | y_output | ota.mns2 256, ota.mns1 247, ota.mpc2 145, ota.mpc1 139, ota.m2 94, ota.m1 94 |
| tt | slow | az_held | ota.mns1 233, ota.mns2 219, ota.mpc1 137, ota.mpc2 127, ota.m2 69, ota.m1 69 |
| tt | slow | column_samples | ota.mns2 165, ota.mct 114, pixel.msf 109, ota.mbn 102, sc.s.m1 95, ota.mpd 91 |
| ff | fast | column_samples | bias.mref 274, pixel.msf 132, ota.mns2 91, ota.mcx 88, ota.mcy 87, sc.s.m1 80 |
| ff | slow | y_output | ota.mns2 239, ota.mns1 230, ota.mpc2 120, ota.mpc1 116, ota.m2 98, ota.m1 98 |

The common-mode pair removed the bias mirrors from the column term. The estimate still misses the 300 uV limit by a factor of two to two and a half.

The drawn core, commit 4550f2d, run on the extracted core with the command above at each corner (ec1b8b5), and with `--schematic` for the schematic totals. Both ss corners run at 85 C and give the same figures.

| Corner | Mode | y_output | az_held | column_samples | Total, extracted (uV) | Total, schematic (uV) |
|---|---|---|---|---|---|---|
| tt | fast | 282 | 267 | 465 | 606 | 619 |
| tt | slow | 401 | 377 | 431 | 699 | 758 |
| ss, 1.62 V | fast | 274 | 250 | 446 | 580 | 615 |
| ss, 1.62 V | slow | 388 | 363 | 413 | 673 | 756 |
| ff, 1.98 V | fast | 281 | 262 | 486 | 620 | 626 |
| ff, 1.98 V | slow | 394 | 360 | 452 | 700 | 729 |

The extraction adds 290 to 306 fF to each output and 80 fF of fringe to each Cc. That lowers the Y-state and held terms in slow mode by 7 to 13%, as a larger output load did in the second noise attempt of the failures record. The leaders are the same devices as on the schematic. The schematic run at tt (`--schematic`, on the same commit) ranks them as follows.

| Mode | Term | Largest devices (uV) |
|---|---|---|
| fast | y_output | ota.mns2 126, ota.mns1 126, ota.mpc2 112, ota.mpc1 111, ota.m2 92, ota.m1 92 |
| fast | az_held | ota.mns1 112, ota.mpc1 105, ota.mns2 103, ota.mpc2 95, ota.m2 69, ota.m1 68 |
| fast | column_samples | bias.mref 274, pixel.msf 128, sc.s.m1 95, ota.mns2 85, ota.mcx 80, ota.mcy 78 |
| slow | y_output | ota.mns2 253, ota.mns1 249, ota.mpc2 143, ota.mpc1 141, ota.m2 93, ota.m1 93 |
| slow | az_held | ota.mns1 234, ota.mns2 219, ota.mpc1 137, ota.mpc2 128, ota.m2 69, ota.m1 69 |
| slow | column_samples | ota.mns2 165, pixel.msf 115, ota.mct 112, ota.mbn 100, ota.mpc2 91, sc.s.m1 90 |

In the extracted run, `core.x65` and `core.x100` are MPC1 and MPC2, `core.x40`, `x166` and `x180` are the three fingers of MNS1, `core.x18`, `x74` and `x90` those of MNS2, `core.x61` is MPD and `core.x139` is the NMOS of the S switch. They were matched by their nets and sizes in the extracted netlist.

## Noise transfer of the OTA

The OTA's noise terms depend on how the noise current of each device reaches the outputs. The bench `ota_transfer` injects a current at one side of the OTA, across MNS1 (from snp to vss) and across M1 (from fp to tail), and prints the differential output per ampere at 1 kHz, how far the transfer peaks above that, and its noise bandwidth, the integral of |H|² over frequency divided by the 1 kHz value squared. It runs the OTA alone in the AZ connection (feedback factor near 1) and in the Y state (feedback factor β near 0.45, through 2 pF), with the ideal common-mode stand-in of `ota_ac`.

    signoff sim signoff/sawcol.toml ota_transfer --corner tt_27C_1v80 --schematic --at fast=0,1

For a current that integrates on the compensation capacitance C, the 1 kHz transfer is 1/(β gm1) and the noise bandwidth is β gm1 / (4 C). The input pair runs in weak inversion at 1 uA a side (0.1 uA in slow mode), so gm1 is about 29.7 uS fast and 2.97 uS slow at 27 C. The OTA before the change (commit 2ca4d88) compensated through the folding node with 1.8 pF from fp to each output, so its input pair integrates on that capacitance, but the current of MNS must pass MPC and reaches the outputs through a flat 1/gm_pc (47 kOhm fast, 420 kOhm slow) up to the inner loop's crossover (13 to 20 MHz fast, about 3 MHz slow). The changed OTA takes its Miller capacitance from both class-AB gates (0.65 pF from ap and 2.9 pF from bp to each output through a nulling resistor), and the current of MNS enters bp, where it integrates as the input pair's does.

Runs at tt_27C_1v80 of the OTA before the change (main at commit 2ca4d88, "before" below) against the changed OTA that the design now uses (branch wt12-ota at commit 57cc38c, "after"):

| OTA | Mode | State | Source | 1 kHz (kOhm) | Hand (kOhm) | Peak (dB) | Noise bandwidth (MHz) | Hand (MHz) |
|---|---|---|---|---|---|---|---|---|
| before | fast | AZ | M1 | 36.3 | 33.7 | 1.85 | 6.92 | 4.1 |
| before | fast | AZ | MNS1 | 37.5 | 33.7 | 4.90 | 31.9 | 35 to 54 |
| before | fast | Y | M1 | 77.8 | 74.8 | 0.00 | 2.17 | 1.86 |
| before | fast | Y | MNS1 | 80.6 | 74.8 | 0.00 | 8.26 | 7.4 to 11 |
| before | slow | AZ | M1 | 334 | 337 | 0.00 | 0.531 | 0.41 |
| before | slow | AZ | MNS1 | 340 | 337 | 0.85 | 3.52 | 7.4 |
| before | slow | Y | M1 | 713 | 748 | 0.00 | 0.225 | 0.19 |
| before | slow | Y | MNS1 | 727 | 748 | 0.00 | 1.42 | 1.6 |
| after | fast | AZ | M1 | 36.4 | 33.7 | 1.22 | 2.25 | 2.09 |
| after | fast | AZ | MNS1 | 37.6 | 33.7 | 0.91 | 2.03 | 2.09 |
| after | fast | Y | M1 | 78.0 | 74.8 | 0.00 | 0.929 | 0.94 |
| after | fast | Y | MNS1 | 80.8 | 74.8 | 0.00 | 0.862 | 0.94 |
| after | slow | AZ | M1 | 330 | 337 | 0.00 | 0.244 | 0.209 |
| after | slow | AZ | MNS1 | 338 | 337 | 0.00 | 0.205 | 0.209 |
| after | slow | Y | M1 | 706 | 748 | 0.00 | 0.108 | 0.094 |
| after | slow | Y | MNS1 | 724 | 748 | 0.00 | 0.096 | 0.094 |

The hand figures for MNS before the change add the shelf, (π/2) f_inner times the square of its level over the 1 kHz value, to the integrator's bandwidth. Before the change the noise bandwidth of MNS is four to fifteen times that of the input pair, with a 4.9 dB peak in fast mode in the AZ state. In the changed OTA it is at most that of the input pair in every state and mode, and the peaking stays under 1.4 dB at all four corners (runs at ss_m10C_1v62, ss_85C_1v62 and ff_85C_1v98 with the same command). The Y-state noise bandwidth of 0.9 MHz in fast mode is still three times the 0.3 MHz that settling alone would need.

The Miller capacitance cannot grow further at today's currents. The input pair slews it with half the tail current, and 4.7 pF per side left the 100 kHz row rate 2.9 mV from its final value at ss, 85 C (the settle_100k row allows 0.5 mV). The noise bench's terms of the changed OTA and the attempts that led to it are in the failures record.

## Held sink gate

The column sink's gate is held on 1 pF from the fall of RS to the rise of Y, so the reference diode's noise and the tracking switch's charge are common to the R and S samples. The noise bench holds that node (`sink_gate`) in the AZ state through the same 1e14 H path as the other floating nodes, and its operating point is checked against the transient. Run with `--schematic` at each corner, both ss corners at 85 C giving nearly the same figures:

| Corner | Mode | y_output | az_held | column_samples | Total, schematic (uV) |
|---|---|---|---|---|---|
| tt | fast | 277 | 254 | 320 | 493 |
| tt | slow | 423 | 379 | 385 | 687 |
| ss, 1.62 V | fast | 273 | 266 | 326 | 501 |
| ss, 1.62 V | slow | 414 | 382 | 386 | 683 |
| ff, 1.98 V | fast | 276 | 246 | 329 | 495 |
| ff, 1.98 V | slow | 401 | 349 | 399 | 664 |

Before the gate was held, the same schematic runs at tt gave a column term of 396 uV in fast mode and 408 uV in slow mode. MREF now gives 27 to 32 uV of the fast column term, down from 266 to 274 uV. The fast column term at tt is led by pixel.msf 106, sc.s.m1 100 and the four sink units at 65 uV each (130 uV together), then ota.mcx 64 and ota.mcy 63. In slow mode it is led by ota.mns2 119, ota.mct 111, sc.s.m1 96 and pixel.msf 96. The column term therefore stays about twice its 200 uV budget at every corner.

## Sampling capacitance

C_R, C_S, C_FP and C_FN are four MIM units of 15.6 by 15.6 um each, about 1.98 pF per capacitor on the schematic, twice the 0.99 pF of the first drawn core. The choice weighs three things:

- Noise. Each stored sample carries kT/C, which at 85 C is 70 uV rms on 1 pF and 50 uV on 2 pF, and the follower's and the switches' sampled noise fall with it, because the sampling bandwidth is set by the same capacitance. The column term, the held term and the Y-output term all take part of that.
- Settling. The column line charges C_S through the S switch within the S phase, and the OTA drives C_F and the ADC's 2 pF in Y. With the doubled units the column bench read 0.018 mV and the settle bench 0.001 mV at tt_27C_1v80, with a 360.6 mV swing (runs of commit 8a05a56 with `--schematic`), against limits of 2 and 0.5 mV.
- Area. The sixteen units and their dummy ring take most of the array rows of the drawn core. The redrawn core, with the larger Miller capacitors as well, is 75,022 um2 against 56,461 um2 before.

Doubling was therefore taken. On the OTA of commit e2bc113, at tt and 85 C with `--schematic`, it alone moved the estimate from 614 to 546 uV in fast mode (y_output 293 to 277, az_held 279 to 254, column_samples 461 to 396 uV) and from 788 to 699 uV in slow mode (452 to 423, 421 to 379, 489 to 408 uV). A second doubling would take about 4,000 um2 more of MIM and load the column line and the OTA with twice the capacitance again at the same currents, so it was not tried.

## The changed design on the extracted core

The clean-clone .ci/run of commit e18994a on 2026-12-25 ran the noise bench, with the same figures as those of commits 26be2dd and bc28487, on the extracted core of the changed design (Miller compensation from the class-AB gates, doubled sampling capacitors, the held sink gate and the shielded CMFB plates), at 85 C. Both ss corners run at 85 C and give the same figures.

| Corner | Mode | y_output | az_held | column_samples | Total (uV) |
|---|---|---|---|---|---|
| tt | fast | 147.4 | 154.0 | 328.2 | 391.3 |
| tt | slow | 158.9 | 160.2 | 319.4 | 391.0 |
| ss, 1.62 V | fast | 142.2 | 161.3 | 316.4 | 382.6 |
| ss, 1.62 V | slow | 153.1 | 168.7 | 309.4 | 384.2 |
| ff, 1.98 V | fast | 153.3 | 145.8 | 344.8 | 404.5 |
| ff, 1.98 V | slow | 165.4 | 151.0 | 331.8 | 400.3 |

The column term is now the largest at every corner. At tt in fast mode the bench ranks pixel.msf (100 uV), the S switch's NMOS (core.x116, 96 uV), bias.mref (89 uV) and the four sink units (63 uV each) first in it. The held-input term is led by the network's AZ switches (core.x174 and x1, 48 and 41 uV) and the switches that put the feedback plates on vcm (core.x171 and x49, 45 and 39 uV), and the Y-output term by the nulling resistors' bodies (core.x16 and x12, 33 uV each) and the fingers of the folding sinks MNS (core.x156, x163, x69 and x175, 31 uV each). The devices were matched by their nets and sizes in the run's extracted netlist.

## What limits the estimate

Before the changed design, the Y-state and held terms came from the folding sinks MNS1 and MNS2 and the PMOS cascodes MPC1 and MPC2, well above the loop's crossover, because their noise current entered the class-AB gates outside the path that Cc compensated (see the noise transfer above). With the Miller compensation from the class-AB gates the cascodes have left the ranking, and the Y-state term is led by the input pair and MNS, which integrate on the Miller capacitance, and by the output devices and the nulling resistor, whose noise reaches the outputs directly. The Miller capacitance is the largest that the 100 kHz row rate lets settle at ss, 85 C, so this term stays near 150 uV at today's tail current. The held term is led by the switch-capacitor network's AZ and feedback switches (45 to 60 uV each), which the OTA does not set.

The column term no longer holds the reference diode, whose noise is frozen on the sink's held gate across both samples. What remains is spread over the pixel's source follower, the S switch, the sink's own four units and, in slow mode, the OTA's common-mode devices. Without any OTA or bias share it would still be 210 to 225 uV at tt. The sink runs in weak inversion so that it keeps its current down to a low column level, so its own noise is set by its current and falls only with a smaller sink current or a longer time between the samples. With today's capacitors the estimate therefore cannot fall much below about 320 uV, and the row stays in the pending list with its best figure.

The failures record lists each attempt with its figures.
