# sawcol datasheet

sawcol is the column readout of a 4T-pixel fluorescence imager in SKY130 at 1.8 V. It is a fully differential, offset-compensated switched-capacitor correlated double sampler. It samples the pixel's reset level on C_R during phase R and its signal level on C_S during phase S, holds the OTA's offset on two offset capacitors, and during phase Y drives Vreset - Vsig as a differential voltage around vcm straight into a column ADC. The signal gain is one. One speed pin scales every bias current by ten, between a 50 kHz row rate (fast mode) and a 2.5 kHz row rate (slow mode).

```
   pixel ----------------- col --------------------+---------------------------+
   (TG RST SF SEL)                                 |        sawcol_core        |
      ^ rs tg                 bias ----- sink -----+    sc: C_R C_S C_FP C_FN  |--- outp
      |                  (iref, spd) -- ibn ibp -->|    ota: folded cascode    |--- outn
   sawcol_seq -- r s y az c1 c2 spd smp            |         + class AB        |
   (clk rst_n fast)       kit buffers ------------>|    cmfb: switched-cap     |<-- vcm
                                                   +---------------------------+
```

The column (`sawcol`) contains the bias block, the drawn core and one sky130_fd_sc_hd__buf_1 on each phase input. The bias block mirrors iref into the column's current sink and into two bias currents (ibn, ibp). The sink's gate is held on 1 pF across the R and S samples and follows iref through a small switch during RS, Y and the C2 pulses outside R, so the reference's noise is common to both samples and a speed change settles during RS of the row that it starts. Each block of the core makes its own gate voltages from diode devices. The core holds the folded-cascode OTA with its class-AB output stage, the switched-capacitor CMFB, and the switch-capacitor network with C_R, C_S, C_FP and C_FN. The phase sequencer (`sawcol_seq`) is synthesisable SystemVerilog. One sequencer drives every column of an array.

During AZ the OTA is a unity-gain buffer and the offset capacitors store its offset. During Y the left plates of C_R and C_S are shorted and the offset capacitors close the feedback, so the output is the difference of the two samples with the offset removed. Capacitor mismatch moves the gain and never the offset. The shorted left plates float at the mean of the two samples, so the column's own level (about 0.1 to 1.2 V over the corners) never reaches the OTA, whose inputs stay near vcm.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply and ground |
| col | analog in | pixel column line |
| outp, outn | analog out | differential output to the ADC, common mode at vcm |
| vcm | analog in | common-mode reference from the ADC |
| iref | analog in | reference current, sourced from vdd into the pin |
| rs | digital in | pixel reset phase from the sequencer, ahead of the row drivers, which refreshes the sink's held gate |
| r, s, y, az | digital in | sample, readout and autozero phases from the sequencer |
| c1, c2 | digital in | CMFB refresh phases from the sequencer |
| spd | digital in | registered speed from the sequencer, high in fast mode |

The sequencer has these pins:

| Pin | Direction | Description |
|---|---|---|
| clk | in | 4 MHz clock, one tick a period |
| rst_n | in | synchronous reset, active low |
| fast | in | speed pin, high for fast mode, synchronised by two flip-flops |
| rs, tg | out | pixel reset and transfer, to the row drivers, and rs also to every column |
| r, s, y, az, c1, c2, spd | out | to every column |
| smp | out | sampling phase of the ADC, which samples at its falling edge |

## Operating conditions

| Parameter | Value | Unit |
|---|---|---|
| Supply (vdd) | 1.62 to 1.98, typical 1.8 | V |
| Temperature | -10 to 85, typical 27 | C |
| vcm | 0.9 | V |
| iref | 250 | nA |
| Clock | 4 (8 for a 100 kHz row) | MHz |
| Row rate | 50 fast, 2.5 slow | kHz |
| Full-scale swing, Vreset - Vsig | 350 | mV |
| ADC load | 2 per side | pF |
| Column line | 1 | pF |

The testbenches drive vcm through 200 Ohm with 5 pF to ground, model the column line as 0.5 pF, 500 Ohm and 0.5 pF, and feed the sequencer's phases to the column with 1 ns edges. The column sink in the bias block carries about 1 uA in fast mode and 0.3 uA in slow mode, where eight more units join the tenth that the speed switch leaves, but the column line is still settling when S falls at large swings, so the signal level held on C_S, and the output with it, falls short of the pixel's settled level near full scale, most in slow mode. The sink keeps 98% of its current down to a column level of 108 to 121 mV over the corners (sink bench), so at ss, -10 C, where the column bench's lowest level is 65 mV, the sink carries 93% of its saturated current there. At full scale each output swings from about 0.725 to 1.075 V.

## Modes and phases

One tick is a period of clk. In fast mode the sequencer advances one tick a clock. In slow mode a tick is 20 clocks, except from the fall of R to the fall of S: the gap after R, TG and the gap before S (ticks 22 to 31) take one clock each and S (ticks 32 to 43) takes two clocks a tick. Tick 9, between RS and R, takes up the 406 clocks saved, so a row is 80 ticks and 1600 clocks in either mode, 20 us in fast mode and 400 us in slow mode. Y lasts 5 us in fast mode and 100 us in slow mode. The short window keeps the R and S samples of a slow row 8.5 us apart, so the floating diffusion's leakage at 85 C adds under 1 mV to a dark slow row (see Dark level).

![Phases of one row in fast mode, from the sequencer RTL in Icarus](phases.png)

The diagram is drawn from a trace of `rtl/sawcol_seq.sv` in Icarus Verilog by `doc/scripts/plot_phases.tcl`. A phase drawn high over ticks 10 to 21 rises at the start of tick 10 and falls at the start of tick 22.

| Phase | Ticks | Fast mode (us) | Slow mode (us) | Drives |
|---|---|---|---|---|
| RS | 1 to 8 | 0.25 to 2.25 | 5 to 45 | pixel reset |
| R | 10 to 21 | 2.5 to 5.5 | 151.5 to 211.5 | column onto C_R |
| TG | 23 to 30 | 5.75 to 7.75 | 211.75 to 213.75 | pixel transfer |
| S | 32 to 43 | 8.0 to 11.0 | 214 to 220 | column onto C_S |
| AZ | 67 to 44 of the next row | 16.75 to 11.25 | 335 to 225 | autozero |
| Y | 46 to 65 | 11.5 to 16.5 | 230 to 330 | left plates shorted, feedback closed |
| smp | 46 to 64 | 11.5 to 16.25 | 230 to 325 | ADC sampling phase |
| C1, C2 | three ticks in every eight, outside ticks 19 to 66 | | | CMFB refresh |

Every pair of phases that shares a node has at least one tick between them. C1 and C2 stay low from tick 19 to 66, so the R and S samples see the same held common mode.

The ADC must take its sample at the falling edge of smp. smp falls at the start of tick 65, one tick before Y opens the feedback at the start of tick 66, so the ADC samples the settled output and never the step when Y opens. The adc_sample_lead row below gives the lead measured on the column.

The speed takes effect through spd, which the sequencer changes only at tick 0, ten ticks before R. A speed change therefore moves the bias and the timing together at the next row start, and fast is sampled two clocks before each row start, so a glitch that covers that clock edge sets the speed of the whole next row, while a glitch at any other time never reaches the bias. Reset is synchronous: Y falls first, AZ rises one tick later (20 clocks in slow mode, whichever tick reset meets), every column phase then stays low, and C1 and C2 keep alternating, so the common mode converges before the first row. After rst_n is released the sequencer waits two clocks, so the first row runs at the synchronised speed. Hold reset for 20 us after the supply settles, as the testbenches do, and discard the first row after reset.

## Sequencer

`sawcol_seq` is synthesisable SystemVerilog on the kit's sky130_fd_sc_hd cells. Only its nine-bit prescaler runs on the free clock. Every other register, the speed pin's two synchronising flip-flops included, takes its clock through one of two sky130_fd_sc_hd__dlclkp_1 clock gates: the tick gate passes the clock on which a tick ends (every clock in fast mode), every clock while reset is asserted and in the two wait states after it, and the synchroniser's gate also passes the two clocks before each tick ends. Over a slow row of 1600 clocks, 80 pass the tick gate and 208 the synchroniser's gate.

From power-up, with every register and both gates' latches unknown, at either speed, the outputs are known from the second clock edge after reset is asserted. The reset test in Icarus (seq_reset) checks that from power-up at both speeds, from reset asserted in R, S, Y, AZ and between rows at both speeds and in tick 9, the one-clock gaps, TG and S of a slow row, and from 200 power-ups with random register levels. In the clean-clone .ci/run of commit 1302d2c no output was unknown, the held levels (column phases low, AZ high, C1 and C2 apart) stood within 21 clocks of reset in every scenario, and the first row after reset ran. Hold reset for at least 20 us.

The sequencer goes through the kit's stock OpenROAD flow for sky130_fd_sc_hd (seq_flow), constrained for the 8 MHz clock of the stretch row (125 ns). In the clean-clone .ci/run of commit 1302d2c the routed sequencer had 348 cells: 72 tap cells, 32 flip-flops, 2 clock gates, 9 clock buffers, 28 buffers that the flow added for the pins and for hold, and the logic, 2,760 um2 of cells in a core of 5,675 um2. Timed with its parasitics and a 5% derate, it met setup with 95.9 ns of slack at the kit's ss library (100 C, 1.60 V) and 98.5 ns at its ff library (-40 C, 1.95 V), and hold with 0.35 ns and 0.17 ns, and routing left no violation. The kit has no library at 1.62 V or 85 C, so these are the nearest corners outside the operating range. Its clock tree is built from clkbuf_1 and clkbuf_2 cells without insertion delay, because the free clock runs at 4 MHz in slow mode too.

## Electrical characteristics

<!-- characteristics begin -->
Figures from the clean-clone .ci/run of commit e18994a on 2026-12-25, copied from the sign-off tables by doc/scripts/datasheet_tables.tcl.

| Row | Characteristic | Limit | Worst | Range | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | Fast mode, whole column on transistors: \|Vout - (Vreset - Vsig)\| over the bench swings | at most 2 | 0.2553 |  | mV | tt_27C_1v80 | extracted core | met |
| function | Fast mode, whole column on transistors, every corner: \|Vout - (Vreset - Vsig)\| | at most 2 | 0.6279 | 0.2553 to 0.6279 | mV | ss_85C_1v62 | extracted core | met |
| settle | Fast mode, 350 mV swing, extracted core: output at the end of Y against its final value | at most 0.5 | 0.001 | 0 to 0.001 | mV | ss_85C_1v62 | extracted core | met |
| settle_100k | Fast-mode settling at a 100 kHz row rate (stretch) | at most 0.5 | 0.499 | 0.015 to 0.499 | mV | ss_85C_1v62 | extracted core | met (stretch) |
| inl | Slow mode, transistors: INL from 1 mV to 350 mV swing | at most 1 | 0.63559 | 0.33028 to 0.63559 | mV | ss_m10C_1v62 | extracted core | met |
| offset | Fast mode, typical, before trim: residual output offset, mean plus and minus three sigma | at least -3, at most 3 | -0.46294 | -0.46294 to -0.066194 | mV | tt_27C_1v80, mean and 3 sigma of 30 samples | extracted core | met |
| noise | Both modes at 85 C: input-referred noise, estimated from .noise plus the sampled kT/C | at most 300 | 404.49 | 382.56 to 404.49 | uV | ff_85C_1v98 fast=1 temp=85 | extracted core | missed |
| noise_stretch | Input-referred noise at 85 C (stretch) | at most 200 | 404.49 | 382.56 to 404.49 | uV | ff_85C_1v98 fast=1 temp=85 | extracted core | missed (stretch) |
| pm_diff | Both modes, 2 pF ADC load per side: differential loop phase margin, worse of the AZ and Y states | at least 55 | 61.132 | 61.132 to 75.699 | deg | ss_m10C_1v62 fast=1 | extracted core | met |
| pm_cm | Both modes, 2 pF ADC load per side: common-mode loop phase margin, worse of the AZ and Y states | at least 55 | 67.308 | 67.308 to 80.032 | deg | ff_85C_1v98 fast=1 | extracted core | met |
| idd_fast | Fast mode: mean supply current over a row | at most 25 | 19.472 |  | uA | tt_27C_1v80 | extracted core | met |
| idd_slow | Slow mode: mean supply current over a row | at most 3 | 2.8464 |  | uA | tt_27C_1v80 | extracted core | met |
| startup | Supply ramp from 0 V: output common mode against VCM at the end of the third Y | at most 30 | 6.0419 | 0.83585 to 6.0419 | mV | ff_85C_1v98 | extracted core | met |
| model | Slow mode: model against transistors over a ramp of pixel levels | at most 1 | 1.0047 |  | mV | tt_27C_1v80 | model against the extracted column | missed |
| seq_bench | Sequencer self-checking bench: failed checks | at most 0 | 0 |  |  | tt_27C_1v80 | RTL in Icarus | met |
| seq_reset | Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  |  | tt_27C_1v80 | RTL in Icarus | met |
| seq_setup | Sequencer through the sky130_fd_sc_hd flow: worst setup slack | at least 0 | 95.945 |  | ns | tt_27C_1v80 | routed netlist | met |
| seq_hold | Sequencer through the sky130_fd_sc_hd flow: worst hold slack | at least 0 | 0.1738 |  | ns | tt_27C_1v80 | routed netlist | met |
| seq_route | Sequencer through the sky130_fd_sc_hd flow: routing violations | at most 0 | 0 |  |  | tt_27C_1v80 | routed netlist | met |
| switch | Mid-level switch on-resistance over 0.7 to 1.1 V, every corner | at most 8 | 5.648 | 0.92905 to 5.648 | kOhm | ss_m10C_1v62 | schematic | met |
| ota_saturation | OTA alone in the AZ connection, common mode closed by an ideal source, both modes: smallest drain-source margin over saturation of the devices that must saturate | at least 0 | 61.323 | 61.323 to 90.106 | mV | ff_85C_1v98 fast=0 | schematic | met |
| class_ab | OTA alone, outputs held at vcm, input 100 mV either way, both modes: smallest current of an output device while it pulls, over its quiescent current | at least 3 | 13.692 | 13.692 to 161.83 |  | ss_85C_1v62 fast=1 | schematic | met |
| ota_gain | OTA alone, common mode closed by an ideal source, both modes: differential DC gain, lowest of the centre and both ends of the 350 mV swing | at least 70 | 99.085 | 99.085 to 101.26 | dB | ff_85C_1v98 fast=0 | schematic | met |
| adc_sample_lead | The ADC's sampling phase falls at least one tick minus edges before Y opens the feedback switches | at least 200 | 238.68 | 238.68 to 240.39 | ns | ff_85C_1v98 | extracted core | met |
| cmfb_hold | CMFB refresh pulses between the R and S samples of a row, so both see the same held common mode | at most 0 | 0 |  |  | tt_27C_1v80 | extracted core | met |
| modes | Fast mode: worst row error after a speed change mid-row either way, a 200 ns glitch on the speed pin during Y, and reset asserted during Y | at most 2 | 0.5191 | 0.2331 to 0.5191 | mV | ss_85C_1v62 | extracted core | met |
| modes_cm | Output common mode against vcm in the first sampled row after each speed change, glitch and reset of the modes bench, largest magnitude | at most 30 | 4.9335 | 2.56 to 4.9335 | mV | ff_85C_1v98 | extracted core | met |
| ota_gain_low_supply | OTA alone at ff, 85 C and 1.62 V, common mode closed by an ideal source, both modes: differential DC gain, lowest of the centre and both ends of the 350 mV swing | at least 70 | 95.754 | 95.754 to 96.474 | dB | ff_85C_1v98 fast=1 vdd=1.62 | schematic | met |
| ota_saturation_mismatch | OTA alone over mismatch, common mode closed by an ideal source, both modes: smallest saturation margin of the devices that must saturate | at least 0 | 48.036 | 48.036 to 87.487 | mV | ff_85C_1v98 fast=0 sample 24 | schematic | met |
| ota_gain_mismatch | OTA alone over mismatch at ff, 85 C and 1.62 V, common mode closed by an ideal source, both modes: differential DC gain, lowest of the centre and both ends of the 350 mV swing | at least 70 | 92.363 | 92.363 to 97.502 | dB | ff_85C_1v98 fast=1 vdd=1.62 sample 7 | schematic | met |
| pm_diff_mismatch | Column loop over mismatch, fast mode: differential phase margin, worse of the AZ and Y states | at least 55 | 55.772 | 55.772 to 64.833 | deg | ss_m10C_1v62 fast=1 sample 2 | extracted core | met |
| modes_low_supply | Fast mode at ff, 85 C and 1.62 V: worst row error after a speed change either way, a glitch on the speed pin and reset during Y | at most 2 | 0.3579 |  | mV | ff_85C_1v98 vdd=1.62 | extracted core | met |
| settle_swing_low | Settling bench: lowest swing of its measured rows | at least 350 | 353.86 | 353.86 to 360.23 | mV | ff_85C_1v98 | extracted core | met |
| settle_swing_high | Settling bench: highest swing of its measured rows | at most 380 | 367.68 | 358.37 to 367.68 | mV | ss_85C_1v62 | extracted core | met |
| inl_swing_low | INL bench: lowest swing, a dark slow row, within 1 mV of zero | at least -1, at most 1 | 0.792 | -0.0506 to 0.792 | mV | ff_85C_1v98 | extracted core | met |
| inl_swing_high | INL bench: highest swing | at least 350, at most 380 | 372.74 | 361.59 to 372.74 | mV | ss_85C_1v62 | extracted core | met |
| startup_modes | Supply ramp from 0 V in either mode: output common mode against VCM at the end of the third Y, worse of the two starts | at most 30 | 6.0419 | 0.83585 to 6.0419 | mV | ff_85C_1v98 fast=1 | extracted core | met |
| overexposure_recovery | Either mode: output error of the first normal row after a row lit at ten times full scale | at most 2 | 2.0411 | 0.1895 to 2.0411 | mV | ss_85C_1v62 fast=0 | extracted core | missed |
| overexposure_cm | Either mode: output common mode against VCM when the ADC samples a row lit at ten times full scale | at most 30 | 5.391 | 0.658 to 5.391 | mV | tt_27C_1v80 fast=0 | extracted core | met |
| idd_fast_mismatch | Fast mode, every one of 30 mismatch samples: mean supply current over a row | at most 25 | 21.054 | 17.724 to 21.054 | uA | tt_27C_1v80 sample 23 | extracted core | met |
| idd_slow_mismatch | Slow mode, every one of 30 mismatch samples: mean supply current over a row | at most 3 | 3.0609 | 2.5712 to 3.0609 | uA | tt_27C_1v80 sample 23 | extracted core | missed |
| overexposure_cm_mismatch | Slow mode, every one of 30 mismatch samples: output common mode against VCM when the ADC samples a row lit at ten times full scale | at most 30 | 27.35 | 0.3813 to 27.35 | mV | ss_m10C_1v62 fast=0 sample 25 | extracted core | met |
| model_gain | Model, slow mode: gain error at full scale, (gain - 1) x 350 mV | at least -2, at most 2 | 0.51959 |  | mV | tt_27C_1v80 | model against the extracted column | met |
| model_offset | Model, slow mode: output offset, the OTA's residue and the switches' injection | at least -3, at most 3 | -0.017511 |  | mV | tt_27C_1v80 | model against the extracted column | met |
| model_noise | Model, slow mode: input-referred noise of its rows, from the noise estimate at the same corner | at most 300 | 349.25 |  | uV | tt_27C_1v80 | model against the extracted column | missed |
| coupling_pn | Extracted core: largest difference between a net's coupling to outp and its mirror's to outn, or to inp and inn | at most 2 | 0.36 |  | fF | tt_27C_1v80 | extracted core | met |
| core: settle | Fast mode, 350 mV swing, extracted core: output at the end of Y against its final value | at most 0.5 | 0.001 | 0 to 0.001 | mV | tt_27C_1v80 | extracted core | met |
<!-- characteristics end -->

The sign-off command labels every row of the column "met on the schematic" or "missed on the schematic", whatever its testbench simulates. The Source column gives where each figure really comes from:

| Source | Meaning |
|---|---|
| extracted core | `sawcol_core` as drawn in Magic and extracted with capacitance only, together with the pixel, the bias block and the kit buffers from their schematics (column, settle, inl, offset, idd, startup, modes, overexposure, noise and loop), or read from it (coupling) |
| schematic | a leaf block alone on its xschem schematic (ota_op, ota_ac and switch); ota_op and ota_ac close the OTA's common mode with an ideal source in place of the CMFB |
| model | the real-number model against the extracted column |
| RTL in Icarus | the sequencer's SystemVerilog in Icarus Verilog (seq_bench, seq_reset) |
| routed netlist | the sequencer through the sky130_fd_sc_hd flow (seq_flow) |

Every limit is the specification's, or that of a row of the project's own that guards what the specification's rows assume (the switch, the OTA alone, the mode changes, the testbenches' swings and overexposure). Worst is the worst figure over the corners, modes and settings that a row names, and Where gives the run that made it. The row named core: settle comes from the core's own sign-off configuration, which also checks the drawn core for DRC errors and against its schematic by LVS. The offset row's two figures are the mean minus and plus three sigma over 30 samples with fixed seeds at the typical corner. The project's rows named mismatch run 30 samples with fixed seeds at the one corner named in Where, where the nominal figure is worst, and every sample must hold. Two more such rows, for the start-up and modes benches, run outside CI for its CPU budget; their results are on the [mismatch page](mismatch.md). The noise rows are estimates from `.noise` in the AZ and Y states plus the sampled kT/C, because ngspice has no periodic noise analysis. The corners are tt_27C_1v80, ss_m10C_1v62 and ss_85C_1v62 (resistors and capacitors high), and ff_85C_1v98 (resistors and capacitors low).

## Typical curves

The curves come from the same run as the table, except the phase diagram, which comes from the RTL.

### Transfer and INL in slow mode

![Transfer and INL in slow mode at every corner](inl_slow.png)

The inl testbench reads eight slow rows from the dark level to full scale at every corner. The upper plot is the differential output against the swing measured on the column line, and the lower plot is each point's distance from the line through the end points. The first point of every corner is the dark row, within 0.8 mV of zero (see Dark level).

### Settling in fast mode

![Differential output during Y in fast mode](settling_fast.png)

The column testbench runs fast rows at every corner. The plot shows the Y phase of its row whose output lies nearest 350 mV, with that row's output at the end of Y in the legend. The lower plot is the distance from the output at the end of Y, on a log scale. Every corner comes within 10 uV of the end of Y by about 3.6 us of the 5 us phase, ss_85C_1v62 last, as the lower plot shows. The settle rows hold the output at the end of Y against its final value, read after a Y stretched by stopping the clock.

### Noise

![Noise terms at 85 C, each corner and mode](noise_terms.png)

The noise estimate adds three terms in power: the OTA's noise in Y (`y_output`), the noise held on the inputs when AZ opens (`az_held`), and the difference of the column's two samples (`column_samples`). Each term is weighted by the instants at which the readout stores it and reads it again, as the [Noise estimate](noise.md) page explains under Terms. Every run is at 85 C, so the two ss corners give the same figures. The column term leads in fast mode. Its noise reaches the column line and the OTA's output common mode and does not cancel between the R and S samples, 5.5 us apart. With the sink's gate held across both samples the bias tree's reference device has left it, and at the typical corner the pixel's source follower, the S switch and the column sink's own devices lead. In slow mode the OTA's own terms (y_output and az_held) are larger than in fast mode. The estimate misses the specification's 300 uV in both modes (see Open items).

### SNR against swing

![SNR against swing from the model](snr.png)

The real-number model ran a 137 Hz sine sampled once a slow row (2.5 kHz) at swings from 1 mV to 350 mV peak to peak, with its parameters and noise terms from block runs at the typical corner. In the run of `make snr` at commit 4f6863d the SNR rose from 0.1 dB at 1 mV to 50.9 dB at 350 mV, 6 dB for each doubling, because the noise does not depend on the signal. The table is in the [SNR page](snr.md). The model's noise is the transistors' noise estimate in slow mode at 27 C, so these figures are estimates too, and the sweep gates nothing.

### Layout

![sawcol_core as drawn](core_layout.png)

The core is drawn in Magic with the PDK's device generators, and every row is mirrored about one vertical axis, so the two halves of every differential path are drawn and routed alike. C_R, C_S, C_FP and C_FN are four MIM units each inside a ring of dummy units, no unit of C_R sits beside one of C_S, and a vcm shield keeps the plate trunks off the next row's plates. A vss shield keeps the CMFB's refresh capacitors' plates off the phase lines, which would otherwise move the output common mode. The input pair and the folding sources are interdigitated across the axis, and the class-AB replicas sit between the output devices they copy. The README's layout section says which units neighbour which.

## Area and supply current

<!-- figures begin -->
From the clean-clone .ci/run of commit e18994a on 2026-12-25, copied by doc/scripts/datasheet_tables.tcl.

| Figure | Value | Unit |
|---|---|---|
| Area of the drawn core | 75,270 | um2 |
| Column supply current, fast mode, typical corner | 19.47 | uA |
| Column supply current, slow mode, typical corner | 2.85 | uA |
<!-- figures end -->

The column's current counts everything that it draws from vdd, with iref, the column sink and the phase buffers included. It is measured over a whole row at the typical corner only, as the specification sets it.

The sequencer runs from the digital supply and one sequencer serves the whole array, so its current is given apart from the column's:

| Figure | Fast mode | Slow mode | Unit |
|---|---|---|---|
| Sequencer supply current, gate-level run of the routed netlist, typical corner | 3.61 | 1.67 | uA |

One sequencer serves the whole array, so an array adds these figures once, beside one column current for each column; a single column with a sequencer of its own draws 1.67 uA more than the column alone in slow mode. The figures come from `make seq-current` on the routed netlist of commit 1302d2c, with the wire capacitance of the flow's parasitics, at tt, 27 C and 1.8 V: one fast row after reset, and a slow row as 16 segments of 100 clocks, each started from the RTL's register levels and checked against them at its end. Both ran with Gear integration; the trapezoidal rule made the gate-level runs skip counts (see the project's failure notes). The slow figure is well above the architecture's estimate of 0.6 uA, because the nine-bit prescaler, the two clock gates' latches and the free clock's tree still switch at 4 MHz.

## Dark level

<!-- dark begin -->
Lowest swing of the inl bench at each corner, from the clean-clone .ci/run of commit e18994a on 2026-12-25, copied by doc/scripts/datasheet_tables.tcl.

| Corner | Process | Supply (V) | Temperature (C) | Dark slow row (mV) |
|---|---|---|---|---|
| ss_m10C_1v62 | ss | 1.62 | -10 | -0.05 |
| tt_27C_1v80 | tt | 1.8 | 27 | -0.05 |
| ss_85C_1v62 | ss | 1.62 | 85 | 0.53 |
| ff_85C_1v98 | ff | 1.98 | 85 | 0.79 |
<!-- dark end -->

The dark slow row reads within 1 mV of zero at every corner, and highest at 85 C. The floating diffusion's own junction leaks about 0.22 pA at 85 C whatever its voltage, which droops it about 0.1 mV/us at a conversion gain near 70 uV/e-. The sequencer therefore keeps the R and S samples of a slow row 8.5 us apart (see Modes and phases), and what is left at 85 C is that droop. With the 110 us between the samples that the slow rows had at first, the dark row read 10.5 mV at ss, 85 C. Note that a slower row rate or a longer window would bring the droop back.

## Overexposure and mode changes

A row lit at ten times full scale drives the photodiode and the floating diffusion to ground. The column recovers within one row. The overexposure rows give the error of the first normal row after such a row and the output common mode while the ADC samples the overexposed row, in both modes at every corner. Note that the testbench takes the overexposed row from a second pixel on the column and the rows around it from its own pixel, as in an array, where the next row is another pixel.

The modes rows judge the worst row after a speed change mid-row either way, after a 200 ns glitch on the speed pin during Y, and after reset asserted during Y. The first sampled row after each event is also held for its output common mode against vcm.

## Open items

These rows are still open, each with its figure from the clean-clone .ci/run of commit e18994a on 2026-12-25 (the same as in those of 26be2dd and bc28487). All but noise_stretch are listed in the project's pending list; noise_stretch is a stretch goal, which gates nothing and is not listed there.

| Item | Reason |
|---|---|
| noise | 382.6 to 404.5 uV against 300 uV at 85 C, after three recorded attempts on the first design and three on the changed one. The Y-output term stays near 150 uV because the 100 kHz row rate caps the Miller capacitance at today's tail current, the held-input term is the AZ and feedback switches' sampled noise, and the column term (309 to 345 uV) is spread over the pixel's follower, the S switch, the sink's own units and the bias reference. With today's capacitors the estimate cannot fall much below about 320 uV. |
| noise_stretch | The stretch goal of 200 uV is missed for the same reason, and it gates nothing. |
| model_noise | 349.3 uV against 300 uV: the model carries the transistors' noise estimate in slow mode, so its noise misses for the reason the noise row misses. |
| model | 1.005 mV against 1 mV: the extracted column's gain is 0.28% above the charge-conservation gain of the capacitors that the model measures on the same extraction, and the schematic's 0.35% (1.275 mV). Not traced yet. |
| idd_slow_mismatch | 2.571 to 3.061 uA over 30 mismatch samples at the typical corner, 2 of 30 over 3 uA (nominal 2.846 uA). |
| overexposure_recovery | 2.041 mV against 2 mV at ss, 85 C and 1.62 V in slow mode (1.870 mV on the schematic). Not traced yet. |

## Using the column in an array

An array places one column under every pixel column and shares the references, the bias and the sequencer. Only a single column has been simulated. Nothing below has been run, and each point is a requirement that an array must meet and show.

**Bias distribution.** The bias block delivers currents, and each block of the core makes its own gate voltages from its own diode devices. An array can therefore carry one bias line per current from a shared mirror tree to every column, and each column's gate voltages then follow its own ground rather than the tree's. A current line is a high-impedance node, so route it shielded and away from the phase lines. The column-to-column spread of those currents moves each column's bandwidth, settling and noise but not its offset, which the autozero removes. Repeat the mirror's output devices for each column rather than using m=, so that every column takes its own mismatch draw.

**Bias noise and filtering.** Before the column sink's gate was held across the R and S samples, the bias tree's reference device led the column term in fast mode; now its noise is common to both samples of a row (see Noise). The OTA's bias lines are not held. In an array the noise of a shared bias line is common to every column sampled in the same row, so it appears as row noise, which is far more visible in an image than the same power spread at random. Filter every shared bias line well below the row rate, with the capacitance at each column's diode or at the tree's output, so that what remains is common to the R and S samples of a row and cancels. A filter that slow also settles slowly after power-up and after a speed change, when every current steps by ten. Allow spare rows after each speed change, or hold AZ with C1 and C2 running, until the lines have settled. Neither the filters nor their settling have been simulated.

**Common-mode reference.** Every column switches its offset capacitors and its CMFB refresh capacitors onto vcm at the same phase edges. The kicks of all columns add on the vcm line, and vcm must recover within a tick, before the phase that follows. The testbench's vcm source (200 Ohm with 5 pF for one column) does not represent an array. Drive vcm from a buffer sized for the array's total switched capacitance, and decouple it locally along the row of columns.

**Sequencer and phase distribution.** One sequencer drives every column. Its outputs need a buffer tree to reach all the columns, and each column keeps its own kit buffer on every phase. Skew along the tree must stay well inside the one-tick gap between phases that share a node (250 ns in fast mode). The ADC's sampling phase smp must still fall before Y opens at the farthest column, so route smp and Y along the same path. The sequencer's own current is given once for the array, apart from the columns' current.

**ADC load.** Every figure above is taken with 2 pF per side. A column SAR ADC presents its sampling capacitance during Y and may kick charge back when it switches to conversion. With a larger load, or a load that switches before the fall of smp, the loop, settle and function rows must be run again, because the phase margin and the settling depend on it.

**Supply.** A column draws about 20 uA in fast mode, so an array of a thousand columns draws about 20 mA from vdd, most of it steady, with current steps at every phase edge of every column at once. The farthest column must still see at least 1.62 V, and the supply and ground lines must be sized for the drop along the row of columns. Rejection of supply noise has not been simulated. The column line's capacitance also grows with the number of rows, and the R and S samples have 12 ticks each to settle on it.

**Layout.** The drawn core is not yet pitch-matched to a pixel column. An array needs the core folded to the pixel pitch, with the same common-centroid capacitors and paired routing, and checked again by the sign-off configuration of the core.

## Regenerating this datasheet

The tables and plots are generated from a sign-off run's folder and from the sequencer RTL. Name the run, and give the build tree that holds it under `signoff/` when it is not `build`:

    make datasheet RUN="name of the run" BUILD=build

`doc/scripts/datasheet_tables.tcl` writes the tables between their markers from the run's `spec/table.md`, `spec/values.csv` and the core's `report.json`. `doc/scripts/plot_inl.tcl`, `doc/scripts/plot_settling.tcl` and `doc/scripts/plot_noise.tcl` draw the curves from the inl, column and noise testbenches' run folders, and `doc/scripts/plot_phases.tcl` simulates the sequencer in Icarus for the phase diagram. Every script fails when an input is missing or cannot be read.
