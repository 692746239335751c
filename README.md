# sawcol

sawcol is a column readout for a 4T-pixel fluorescence imager in SKY130 at 1.8 V. It is a fully differential, offset-compensated switched-capacitor correlated double sampler that runs at two speeds. It takes the pixel's reset level on C_R and its signal level on C_S, cancels the OTA's offset on two offset capacitors, and during phase Y drives Vreset - Vsig around a 0.9 V common mode straight into a column ADC. One speed pin scales every bias current by ten, between a 50 kHz row rate (fast mode, under 25 uA) and a 2.5 kHz row rate (slow mode, under 3 uA).

```
   bench: photodiode, 1 pF column line, 2 pF ADC load per side, VCM, iref, clock

   pixel ----------------- col --------------------+---------------------------+
   (TG RST SF SEL)                                 |        sawcol_core        |
      ^ rs tg                 bias ----- sink -----+    sc: C_R C_S C_FP C_FN  |--- outp
      |                  (iref, spd) -- ibn ibp -->|    ota: folded cascode    |--- outn
   sawcol_seq -- r s y az c1 c2 spd smp            |         + class AB        |
   (clk rst_n fast)       kit buffers ------------>|    cmfb: switched-cap     |<-- vcm
                                                   +---------------------------+
```

The column is transistor level throughout. Leaf blocks are xschem schematics drawn from the PDK's symbols, the levels above them are SPICE, and the phase sequencer is synthesisable SystemVerilog that runs inside every column testbench through ngspice's d_cosim with Icarus Verilog.

The [datasheet](doc/datasheet.md) is the user guide for placing the column: its pins, operating conditions, phases, electrical characteristics, curves and what an array of columns will need.

## Results

<!-- results begin -->
Figures from the clean-clone .ci/run of commit e18994a on 2026-12-25. The sign-off command wrote this table, and doc/scripts/readme_tables.tcl copied it here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast mode, whole column on transistors: \|Vout - (Vreset - Vsig)\| over the bench swings | at most 2 | 0.2553 | mV | tt_27C_1v80 | 0.2553 | 0.2553 | met on the schematic |
| Fast mode, whole column on transistors, every corner: \|Vout - (Vreset - Vsig)\| | at most 2 | 0.6279 | mV | ss_85C_1v62 | 0.2553 | 0.6279 | met on the schematic |
| Fast mode, 350 mV swing, extracted core: output at the end of Y against its final value | at most 0.5 | 0.001 | mV | ss_85C_1v62 | 0 | 0.001 | met on the schematic |
| Fast-mode settling at a 100 kHz row rate (stretch) | at most 0.5 | 0.499 | mV | ss_85C_1v62 | 0.015 | 0.499 | met on the schematic (stretch) |
| Slow mode, transistors: INL from 1 mV to 350 mV swing | at most 1 | 0.63559 | mV | ss_m10C_1v62 | 0.33028 | 0.63559 | met on the schematic |
| Fast mode, typical, before trim: residual output offset, mean plus and minus three sigma | at least -3, at most 3 | -0.46294 | mV | tt_27C_1v80, 3sigma of 30 samples | -0.46294 | -0.066194 | met on the schematic |
| Both modes at 85 C: input-referred noise, estimated from .noise plus the sampled kT/C | at most 300 | 404.49 | uV | ff_85C_1v98 fast=1 temp=85 | 382.56 | 404.49 | missed on the schematic |
| Input-referred noise at 85 C (stretch) | at most 200 | 404.49 | uV | ff_85C_1v98 fast=1 temp=85 | 382.56 | 404.49 | missed on the schematic (stretch) |
| Both modes, 2 pF ADC load per side: differential loop phase margin, worse of the AZ and Y states | at least 55 | 61.132 | deg | ss_m10C_1v62 fast=1 | 61.132 | 75.699 | met on the schematic |
| Both modes, 2 pF ADC load per side: common-mode loop phase margin, worse of the AZ and Y states | at least 55 | 67.308 | deg | ff_85C_1v98 fast=1 | 67.308 | 80.032 | met on the schematic |
| Fast mode: mean supply current over a row | at most 25 | 19.472 | uA | tt_27C_1v80 | 19.472 | 19.472 | met on the schematic |
| Slow mode: mean supply current over a row | at most 3 | 2.8464 | uA | tt_27C_1v80 | 2.8464 | 2.8464 | met on the schematic |
| Supply ramp from 0 V: output common mode against VCM at the end of the third Y | at most 30 | 6.0419 | mV | ff_85C_1v98 | 0.83585 | 6.0419 | met on the schematic |
| Slow mode: model against transistors over a ramp of pixel levels | at most 1 | 1.0047 | mV | tt_27C_1v80 | 1.0047 | 1.0047 | missed on the schematic |
| Sequencer self-checking bench: failed checks | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Sequencer through the sky130_fd_sc_hd flow: worst setup slack | at least 0 | 95.945 | ns | tt_27C_1v80 | 95.945 | 95.945 | met |
| Sequencer through the sky130_fd_sc_hd flow: worst hold slack | at least 0 | 0.1738 | ns | tt_27C_1v80 | 0.1738 | 0.1738 | met |
| Sequencer through the sky130_fd_sc_hd flow: routing violations | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Mid-level switch on-resistance over 0.7 to 1.1 V, every corner | at most 8 | 5.648 | kOhm | ss_m10C_1v62 | 0.92905 | 5.648 | met on the schematic |
| OTA alone in the AZ connection, common mode closed by an ideal source, both modes: smallest drain-source margin over saturation of the devices that must saturate | at least 0 | 61.323 | mV | ff_85C_1v98 fast=0 | 61.323 | 90.106 | met on the schematic |
| OTA alone, outputs held at vcm, input 100 mV either way, both modes: smallest current of an output device while it pulls, over its quiescent current | at least 3 | 13.692 |  | ss_85C_1v62 fast=1 | 13.692 | 161.83 | met on the schematic |
| OTA alone, common mode closed by an ideal source, both modes: differential DC gain, lowest of the centre and both ends of the 350 mV swing | at least 70 | 99.085 | dB | ff_85C_1v98 fast=0 | 99.085 | 101.26 | met on the schematic |
| The ADC's sampling phase falls at least one tick minus edges before Y opens the feedback switches | at least 200 | 238.68 | ns | ff_85C_1v98 | 238.68 | 240.39 | met on the schematic |
| CMFB refresh pulses between the R and S samples of a row, so both see the same held common mode | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Fast mode: worst row error after a speed change mid-row either way, a 200 ns glitch on the speed pin during Y, and reset asserted during Y | at most 2 | 0.5191 | mV | ss_85C_1v62 | 0.2331 | 0.5191 | met on the schematic |
| Output common mode against vcm in the first sampled row after each speed change, glitch and reset of the modes bench, largest magnitude | at most 30 | 4.9335 | mV | ff_85C_1v98 | 2.56 | 4.9335 | met on the schematic |
| OTA alone at ff, 85 C and 1.62 V, common mode closed by an ideal source, both modes: differential DC gain, lowest of the centre and both ends of the 350 mV swing | at least 70 | 95.754 | dB | ff_85C_1v98 fast=1 vdd=1.62 | 95.754 | 96.474 | met on the schematic |
| OTA alone over mismatch, common mode closed by an ideal source, both modes: smallest saturation margin of the devices that must saturate | at least 0 | 48.036 | mV | ff_85C_1v98 fast=0 sample 24 | 48.036 | 87.487 | met on the schematic |
| OTA alone over mismatch at ff, 85 C and 1.62 V, common mode closed by an ideal source, both modes: differential DC gain, lowest of the centre and both ends of the 350 mV swing | at least 70 | 92.363 | dB | ff_85C_1v98 fast=1 vdd=1.62 sample 7 | 92.363 | 97.502 | met on the schematic |
| Column loop over mismatch, fast mode: differential phase margin, worse of the AZ and Y states | at least 55 | 55.772 | deg | ss_m10C_1v62 fast=1 sample 2 | 55.772 | 64.833 | met on the schematic |
| Fast mode at ff, 85 C and 1.62 V: worst row error after a speed change either way, a glitch on the speed pin and reset during Y | at most 2 | 0.3579 | mV | ff_85C_1v98 vdd=1.62 | 0.3579 | 0.3579 | met on the schematic |
| Settling bench: lowest swing of its measured rows | at least 350 | 353.86 | mV | ff_85C_1v98 | 353.86 | 360.23 | met on the schematic |
| Settling bench: highest swing of its measured rows | at most 380 | 367.68 | mV | ss_85C_1v62 | 358.37 | 367.68 | met on the schematic |
| INL bench: lowest swing, a dark slow row, within 1 mV of zero | at least -1, at most 1 | 0.792 | mV | ff_85C_1v98 | -0.0506 | 0.792 | met on the schematic |
| INL bench: highest swing | at least 350, at most 380 | 372.74 | mV | ss_85C_1v62 | 361.59 | 372.74 | met on the schematic |
| Supply ramp from 0 V in either mode: output common mode against VCM at the end of the third Y, worse of the two starts | at most 30 | 6.0419 | mV | ff_85C_1v98 fast=1 | 0.83585 | 6.0419 | met on the schematic |
| Either mode: output error of the first normal row after a row lit at ten times full scale | at most 2 | 2.0411 | mV | ss_85C_1v62 fast=0 | 0.1895 | 2.0411 | missed on the schematic |
| Either mode: output common mode against VCM when the ADC samples a row lit at ten times full scale | at most 30 | 5.391 | mV | tt_27C_1v80 fast=0 | 0.658 | 5.391 | met on the schematic |
| Fast mode, every one of 30 mismatch samples: mean supply current over a row | at most 25 | 21.054 | uA | tt_27C_1v80 sample 23 | 17.724 | 21.054 | met on the schematic |
| Slow mode, every one of 30 mismatch samples: mean supply current over a row | at most 3 | 3.0609 | uA | tt_27C_1v80 sample 23 | 2.5712 | 3.0609 | missed on the schematic |
| Slow mode, every one of 30 mismatch samples: output common mode against VCM when the ADC samples a row lit at ten times full scale | at most 30 | 27.35 | mV | ss_m10C_1v62 fast=0 sample 25 | 0.3813 | 27.35 | met on the schematic |
| Model, slow mode: gain error at full scale, (gain - 1) x 350 mV | at least -2, at most 2 | 0.51959 | mV | tt_27C_1v80 | 0.51959 | 0.51959 | met on the schematic |
| Model, slow mode: output offset, the OTA's residue and the switches' injection | at least -3, at most 3 | -0.017511 | mV | tt_27C_1v80 | -0.017511 | -0.017511 | met on the schematic |
| Model, slow mode: input-referred noise of its rows, from the noise estimate at the same corner | at most 300 | 349.25 | uV | tt_27C_1v80 | 349.25 | 349.25 | missed on the schematic |
| Extracted core: largest difference between a net's coupling to outp and its mirror's to outn, or to inp and inn | at most 2 | 0.36 | fF | tt_27C_1v80 | 0.36 | 0.36 | met |
<!-- results end -->

The column benches (column, settle, inl, offset, idd, startup, modes, overexposure) simulate the extracted core: `sawcol_core` as drawn in Magic and extracted by the sign-off command with capacitance only, together with the pixel, the bias and the kit buffers from their schematics. The sign-off table marks their rows "met on the schematic" all the same. Each run's folder holds the netlists it used, and there `sawcol_core.spice` is the one extracted by Magic while the pixel, the bias and the buffers are schematics. The switch, ota_op, ota_ac, class_ab and ota_transfer benches judge leaf blocks on their schematics, and the four OTA benches close the OTA's common mode with an ideal source in place of the CMFB. The loop and noise benches run the extracted core as well. The noise bench reaches the core's inner nodes under their extracted names, and the loop bench writes the extraction again with its probes between the OTA's output devices and Miller network on one side and the rest of the core on the other. Because the extraction renumbers its devices, the noise estimate's tables by device come from a run with `--schematic`. The coupling bench reads the extracted core's capacitors without simulating. The model bench's gain, offset and noise rows are figures of the real-number model, described below. The seq_bench and seq_reset rows judge the sequencer's RTL in Icarus, and the seq_setup, seq_hold and seq_route rows its netlist as the kit's flow routed it. Rows that miss are listed with their best figures in `signoff/pending`; no part is left unbuilt.

## How the testbenches run the column

Each column testbench is a plain ngspice deck that instantiates the pixel, the 1 pF column line, the column, 2 pF of ADC load per side, the references and the sequencer (`benches/include/column_bench.spice`). The sequencer RTL runs in d_cosim with Icarus on a digital clock, and its phases leave through dac_bridge outputs with 1 ns edges into the column's own kit buffers. Every figure is read at the falling edge of `smp`, the ADC's sampling phase, which falls one tick before Y. The swing is measured on the column line 2 ns before the falling edges of R and S, ahead of the kicks of their own switches, so the readout is judged against the levels that it sampled, which near full scale fall short of the pixel's settled level because the line is still settling when S falls. In slow mode the sequencer runs the ticks from the fall of R to the fall of S at one and two clocks, so the two samples are 8.5 us apart and the floating diffusion's leakage at 85 C adds under 1 mV to a dark row. TG then lasts 2 us in both modes, and the testbenches use the same light in both. The column sink's gate is held on a capacitor outside RS, Y and the C2 refreshes, and a plain operating point would leave it near 0 V, so the decks hold the column's RS input high for their operating point and first microsecond (not the start-up bench, which ramps the supply from 0 V).

Note that Icarus cannot go back in time, so a time step that ngspice cuts after the co-simulation has run loses phase edges. The d_cosim model therefore has a 200 ns output delay, and every column deck limits its time step to that delay, so no output is ever scheduled in the past. The phases all arrive 200 ns after their clock edge, which no figure sees.

The loop and noise benches need an operating point, which the co-simulated sequencer cannot give after its transient. `benches/smallsignal.tcl` runs them as two ngspice passes: the transient into the AZ and Y states, and then the column with its phases and floating nodes held at their transient values through paths that are open at the loop's frequencies, the sink's held gate among them. The second pass stops when its operating point differs from the transient by more than 2 mV, or when the transient was not at rest. The noise figure is an estimate from `.noise` in both states, integrated over frequency, because ngspice has no periodic noise analysis.

## Model of the column

`model/sawcol_model.sv` is a real-number SystemVerilog model of the column, written as its equations: the charge-conservation gain 2 C_R C_S / (C_F (C_R + C_S)), the OTA's residue 2 (Vos - Vout) / A, slewing and single-pole settling in Y, the switches' injection as an offset, the output common mode around vcm, and seeded noise held with the R, S and AZ samples. The sequencer RTL drives it in Icarus, through `model/sawcol_model_tb.sv`, and the column line is a real input.

The model bench (`model/model_bench.tcl`) takes every parameter from block runs at the corner that it is given. The capacitors come from the AC current of the extracted core's switch-capacitor network, the OTA's gain, bandwidth, slew rate and offset from the OTA alone, the injection and common mode from the column with its line held for both samples, and the noise terms from the noise bench in slow mode. It then runs the column on transistors over slow rows from the dark level to 365 mV, gives the model the same column levels at R and S, and prints `agree_mv`, the worst difference of differential output. The model runs without noise for that comparison, because the transistors make none in a transient. The bench takes about two minutes at the typical corner, with at most two ngspice runs at once.

In the clean-clone .ci/runs of commits bc28487 and 26be2dd the model agreed with the extracted column within 1.005 mV, just over the 1 mV of its row, which is listed in `signoff/pending`: on the top row the transistors read 355.00 mV from a 353.49 mV swing and the model 353.99 mV, so the extracted column's gain is 0.28% above the charge-conservation gain of the capacitors that the model measures on the same extraction. It had read 0.95 mV in the CI of commit 7042be5, before the CMFB's shields moved the bands' spines. Run with `--schematic`, the same bench read 1.275 mV, so the gap lies in the circuit and not only in the extraction; it is not traced yet. The model's own gain error at full scale was 0.52 mV and its offset -0.02 mV. Its noise was 349 uV, because it carries the transistors' noise estimate in slow mode, which misses its row. `make snr` runs the bench at the typical corner and then the model with a 137 Hz sine at 2.5 kHz from 1 to 350 mV of swing, and writes `doc/snr.md` and `doc/snr.png`. That sweep gates nothing.

The planted fault `cap_unit_left_out` (`tests/faults/cap_unit_left_out.patch`) draws a dummy where the fourth unit of C_R belongs, and the mirror draws one where the fourth unit of C_S belongs. The model takes its capacitors from the extracted core, so its gain row must fail. A first version of the patch left a unit out of the schematic only, which the extraction never saw, and after the units were enlarged it no longer applied at all (see the failure notes). In `signoff run signoff/sawcol.toml --only faults` on the shielded layout (branch wt12-cm, on 2026-12-25) the patched core read C_R and C_S of 1568 fF each and a gain error of -86.7 mV, and the fault was caught.

## Sequencer

`rtl/sawcol_seq.sv` is the phase sequencer. Only its nine-bit prescaler runs on the free clock. Every other register, the speed pin's synchroniser included, is clocked through one of two instances of the kit's clock-gate cell sky130_fd_sc_hd__dlclkp_1. The tick gate passes a clock whenever the sequencer advances a tick (every clock in fast mode, the last clock of each tick in slow mode), while reset is asserted, and in the states between reset and the first row. The synchroniser's gate also passes the two clocks ahead of each tick, so a row start sees the pin as it was two clocks earlier, as with a free-running pair. Reset clears the column phases in every state, so a sequencer that powers up in any state reaches the reset levels; over the reset test's scenarios they stood at most 21 clocks after reset was asserted. `make rtl` compiles the sequencer with the kit's functional model of the cell, read as a library, into the image that every column deck loads in d_cosim.

| Bench | What it runs | Prints |
|---|---|---|
| seq_bench | the self-checking testbench, which also counts the gated clocks of a slow row (1600 clocks, 80 through the tick gate, 208 through the synchroniser's) | failures |
| seq_reset | power-up with every register and both clock-gate latches unknown, at both speeds; reset asserted in R, S, Y, AZ and between rows at both speeds, and in tick 9, the one-clock gaps, TG and S of a slow row; 200 power-ups from random register levels | unknown_outputs, level_errors |
| seq_flow | the stock OpenROAD-flow-scripts flow for sky130hd on two threads, then OpenSTA on the routed design with its parasitics at each Liberty corner | setup_slack_ns, hold_slack_ns, route_violations, clock_gates |

The planted logic fault `smp_left_out_of_reset` (`tests/faults/smp_left_out_of_reset.patch`) leaves smp out of the phases that the power-up load clears, and the row `seq_reset` must fail. On a copy patched while the clock gating was joined with the slow window, the reset test read 2 unknown outputs and 2 level errors, and the sign-off runs of commits 1302d2c and bc28487 caught the fault.

The reset test checks the outputs for x and z from the second rising clock edge after reset is asserted (or after the clock-gate latches are released at power-up) until the first row after reset has passed its Y. Reset is synchronous and reaches the registers through the gates, whose latches take the enable only while the clock is low, so the first edge can still be blocked. The levels of a held reset (column phases low, AZ high, C1 and C2 apart) are checked after 80 clocks (20 us), as long as the column benches hold reset. The test also prints the most clocks that any scenario took to reach those levels and keep them (21 in the run of the Sequencer table below).

`flow/config.mk` and `flow/constraint.sdc` constrain the sequencer for the 8 MHz clock of the stretch row (125 ns), which covers 4 MHz. The inputs arrive 25 ns after the clock at most and 0.5 ns at least, through a kit buffer, and each output carries 10 fF and a 25 ns output budget. The flow repairs at the kit's ss library at 100 C and 1.60 V and its ff library at -40 C and 1.95 V, the nearest outside the specification's supply and temperature ranges, with a hold margin of 0.2 ns. Its clock tree is built from clkbuf_1 and clkbuf_2 cells, without the insertion delay that would match the free clock's latency to the gated clocks', because the free clock switches at 4 MHz in slow mode too; the stock tree of clkbuf_16 cells took most of the slow-mode current (`doc/failures.md`). `flow/sta.tcl` then times the routed design once at each library with a 5% derate, early and late. Everything the flow writes stays in `build/flow`.

`make seq-current` turns the routed netlist into SPICE from the kit's cell netlists (`flow/seq_spice.tcl`, with each net's wire capacitance from the flow's SPEF) and simulates one row of each mode at tt, 27 C and 1.8 V (`flow/seq_current.tcl`), with Gear integration and a time step of at most 5 ns. Kit buffers on a supply of their own drive the clock and the pins with 1 ns edges and take each output on a buffer's input, so the mean current is the sequencer's own. The fast row runs after reset in one deck, and the deck checks that RS and Y rise at their ticks. The slow row would take about 8 CPU hours in one deck, so it runs as 16 segments of 100 clocks side by side (`SEQ_JOBS` at once, 4 unless given). Each segment starts one clock before its window from the register levels of the RTL at that clock (`tb/sawcol_seq_state_tb.sv`), loaded as initial conditions on every flip-flop's output and slave latch, and at the end of its window every flip-flop must hold the RTL's level, or the run fails. A segment or a fast row that leaves the RTL is run once more with a truncation error tolerance of 1 rather than ngspice's 7, and fails if it leaves the RTL again (`doc/failures.md` gives why). A deck that is unchanged and whose log is finished is not run again, so an interrupted run can be resumed. The windows tile the row, and the row's mean is their time-weighted mean. Each ngspice run holds about 2.5 GB with the kit's models, so choose `SEQ_JOBS` by memory as well as by cores. It runs outside CI.

The flow and reset figures come from the clean-clone .ci/run of commit 1302d2c (`build/flow`, `signoff/sawcol/spec/seq_*`), and that of commit bc28487 read the same slacks, violations and reset counts. The currents come from the fast and slow steps of `flow/seq_current.tcl` (those of `make seq-current`) on the routed netlist of commit 1302d2c, which the flow rebuilt identically in that run, in a run folder outside the build tree. The slow row's segments ran in several batches, two of them killed by the kernel when eleven runs at once ran out of memory and then run again, and the last call of the script took the finished logs of unchanged decks. The segment of clocks 100 to 200 left the RTL at its untight step, in the first batch and again in the last call, and its tight run was taken.

| Figure | Value |
|---|---|
| seq_bench failures | 0 |
| seq_reset unknown_outputs, level_errors | 0, 0 (20 scenarios; held levels stood at most 21 clocks after reset) |
| seq_flow setup slack, slow and fast corner | 95.945 ns, 98.522 ns |
| seq_flow hold slack, slow and fast corner | 0.351 ns, 0.174 ns |
| seq_flow routing violations | 0 |
| routed cells (of them tap cells, flip-flops, clock gates, clock buffers, buffers for pins and hold) | 348 (72, 32, 2, 9, 28), 2760 um2 in a core of 5675 um2 |
| fast-mode row, mean supply current | 3.61 uA (2390 s of CPU) |
| slow-mode row, mean supply current | 1.67 uA (16 segments; 27722 s of CPU in the segments taken, and 2896 s in the two untight runs of clocks 100 to 200, which left the RTL) |

The slow figure is well above the architecture's estimate of 0.6 uA with gating: the prescaler's nine enable flip-flops, both gates' latches and the free clock's tree of three clkbuf_2 still switch at 4 MHz. One sequencer serves the whole array, so its current is given once, apart from the column's own supply current (idd_fast 19.5 uA and idd_slow 2.85 uA in the clean-clone .ci/runs of commits bc28487 and 26be2dd, see the results table and the datasheet).

## Running it

You need the tools of this machine's image: ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout with its Python module under `$PYTHON_EXE`, tclsh with tcllib, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed apart from this project. `make deps` installs the one Debian package that the plots need (gnuplot-nox) where it is missing.

The main job simulates the whole column at the typical corner and draws its waveform into `build/column_tt.png`. Its three fast rows are lit for about 0, 175 and 350 mV of swing, and the pixel's lag and a one-step calibration of the light bring them to about 24, 200 and 425 mV:

    make deps column

The test command builds everything from source, runs `signoff run` on every configuration in `signoff/`, and runs the Tcl test suites:

    make check

`.ci/run` runs both set-up steps in CI.

## Sign-off

`signoff` judges every figure against the limits in `signoff/sawcol.limits.toml`, a copy of the locked limits, which `signoff/sawcol.toml` includes together with the project's own rows and benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. The project never edits the locked limits or the command.

The results table above and the bench table below are copied from a sign-off run by `make readme RUN="name of the run"`, which reads `build/signoff/sawcol/` (give `BUILD=` to read another tree's).

The datasheet's tables and plots are made in the same way from a sign-off run's folder, with its phase diagram from the sequencer RTL in Icarus:

    make datasheet RUN="name of the run"

While you work, run one bench at one corner:

    signoff sim signoff/sawcol.toml column --corner tt_27C_1v80

## Layout of the core

![sawcol_core as drawn](doc/core_layout.png)

`layout/sawcol_core.tcl` draws `sawcol_core` in Magic with the PDK's own device generators and short hand-placed wires, and every port is labelled on metal in the top cell. Every row is mirrored about one vertical axis. The devices of the outp half (C_R, C_FN, the switches of lr, inn and fn, the CMFB's p side and the OTA's fp, ap, bp and outp devices) are on the left, and their partners are drawn flipped at the mirrored places on the right. Each pair of mirror nets shares one track, the left net running from its pins to its spine in the left band and the right net likewise on the right. Nets shared by both halves (the supplies, vcm, col, the phases, c1, c2, cmc and the bias lines) have a spine in each band and a trunk that runs the whole width of every channel they use. The shared devices of the switch-capacitor network (the Y switch and the AZ delay) sit on the axis.

The rows run from the bottom up as follows:

| Rows | Contents |
|---|---|
| AZ delay | the AZ delay capacitor C17, alone below the array |
| Array | six dummies, then four rows of dummy, C_R, C_FN, C_FP, C_S, dummy, then six dummies |
| Switches | n row and p row of the switch-capacitor network, fno, azn, fnv and r on the left, y, the AZ delay inverters on the axis |
| CMFB | the refresh and sense capacitors C3, C1, C2, C4, then the n and p rows of its switches |
| OTA n rows | the bias and common-mode pair, the cascode sinks with the tail source, the input pair, and the NMOS output devices with their replicas |
| OTA p rows | the PMOS output devices with their replicas, then the folding sources, then the PMOS bias devices |
| OTA capacitors | the Miller capacitors CMA1, CMA2, then CMB1, CMB2, then the decoupling capacitors and the nulling resistors |

In the array every unit of C_R has a dummy on its left, a unit of C_FN on its right, and units of C_R or dummies above and below. Every unit of C_FN has C_R on its left and C_FP on its right, with C_FN or dummies above and below. C_FP and C_S mirror them, so no unit of C_R sits beside one of C_S in any direction, and each unit sees its partner's neighbours. The units of C_R are drawn flipped, so that C_R's bottom plates face the dummies' and C_FN's face C_FP's, and no bottom plate faces a top plate on inn or inp, which would add wiring to one capacitor of a ratio and move the gain. The columns share no centroid, because the mirrored halves are what keeps the coupling of every net to outp and to outn alike. A vcm shield keeps the plate trunks off the next row's plates.

The CMFB's refresh capacitors C3 and C4 store the common mode between C2 pulses, so charge that a phase line puts on their plates or on cmc moves the output common mode by that charge over C3. A vss shield therefore runs the whole width between the top plates' trunks (rpt, rnt) and the phase lines, both in the channel below the capacitors, above the switch network's az_b, and in the channel above the CMFB's p row, below the switches' inverter outputs, c1 and c2. The spines of cmc, rpt and rpb stand between vcm and outp in the bands, away from the c1 and c2 spines.

The input pair is interdigitated A B B A B A A B across the axis. The folding sources are interdigitated the same way, MPS3 with MPS4 on the outside and MPS1 with MPS2 nearer the axis, which with two fingers each gives MPS3, MPS4, MPS1, MPS2, MPS1, MPS2, MPS3, MPS4. The common-mode pair interleaves in pairs. The class-AB replicas sit on the axis between the two output devices they copy (MAN2 and MAN1 between MON1 and MON2, MAP2 and MAP1 between MOP1 and MOP2), and the NMOS row's other bias devices (MAS, MBNC and MCPS) sit between the replicas, so that their trunks run alike on both sides. The other bias devices sit at the ends of their rows, and the PMOS ones in a row of their own above the folding sources.

The `coupling` bench reads the extracted core and prints, in fF, the largest difference over every net between its coupling to outp and its mirror's coupling to outn, and likewise for inp and inn, naming the net. A shared net is compared with itself. The `coupling_pn` row holds the larger of the two to 2 fF. `make layout` writes `build/layout/sawcol_core.gds`, and `make layout-png` redraws the picture above through KLayout.

`signoff/sawcol_core.toml` checks the drawn core alone: DRC with the PDK's rules, LVS against `spice/sawcol_core.spice` and its leaf netlists, and the settle row on the extracted core. `signoff/sawcol.toml` lists the same cell, so every column bench runs the extracted core. The layout fault `cap_unit_swapped` (a C_FN unit drawn where a C_R unit belongs, and by the mirror a C_FP unit where a C_S unit belongs) must fail LVS. In the clean-clone .ci/runs of commits bc28487 and 26be2dd, `signoff/sawcol_core.toml` ended in SIGNOFF PASS: no DRC error from Magic or KLayout, an LVS match, the settle row at 0.001 mV or less at every corner on the extracted core, the layout fault caught, and an area of 75,270 um2.

`layout/parts.toml` checks the switch-capacitor network, the CMFB and the OTA as cells of their own, which helps when LVS of the whole core fails. Build them with `make layout-parts` and run `signoff run layout/parts.toml` by hand.

## Crossings

The locked corners leave out some combinations of the specification's ranges (fast and hot at low supply, for example). `make crossings` runs the shortest bench of every block once at six such corners, defined in `crossings/crossings.toml`, outside CI. The results and the commit they were run on are recorded in `doc/crossings.md`.

## Rows over mismatch outside CI

Two rows over mismatch, `startup_mismatch` and `modes_cm_mismatch`, take 30 samples of the start-up and modes benches on the extracted core, about 77 CPU minutes together on a two-core machine, which would take CI over its budget of 150 CPU minutes. They stand in `mismatch/mismatch.toml`, which includes `signoff/sawcol.toml`, and run outside CI with `make mismatch`. Their results and the run that made them are in [Rows over mismatch outside CI](doc/mismatch.md): both met, at most 26.27 and 22.49 mV against 30 mV. The other rows over mismatch run in CI and stand in the results table. The clean-clone .ci/run of commit 4f6863d, held to two cores, took 145.9 CPU minutes of user time and 75 minutes; that of commit bc28487, with every row over mismatch and eight cores, took 256 CPU minutes and 35.5 minutes. With the same rows and figures, the clean-clone .ci/run of commit 4011fab, held to two cores on 2026-12-25, took 181.3 CPU minutes and 93 minutes, over the budget; two eight-core runs of commit e18994a on the same day took 164.3 and 229.0 CPU minutes. The budget is not met on this machine today, and no row has been moved for it yet.

## Benches

<!-- benches begin -->
Runs of each bench in the clean-clone .ci/run of commit e18994a on 2026-12-25, at every corner, sample and setting, with the wall time between each run's deck and the end of its log. The runs shared the machine's cores, so a time is longer than the same run alone.

| Bench | Runs | Wall time of its runs (s) |
|---|---|---|
| class_ab | 8 | 5 |
| column | 4 | 282 |
| coupling | 4 | 0 |
| idd | 31 | 2677 |
| inl | 4 | 704 |
| loop | 38 | 1735 |
| model | 1 | 282 |
| modes | 5 | 596 |
| noise | 8 | 377 |
| offset | 30 | 1237 |
| ota_ac | 70 | 200 |
| ota_op | 68 | 34 |
| overexposure | 38 | 2270 |
| seq_bench | 1 | 7 |
| seq_flow | 1 | 237 |
| seq_reset | 1 | 2 |
| settle | 4 | 296 |
| startup | 12 | 2391 |
| switch | 4 | 2 |
<!-- benches end -->

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks: pixel, bias, OTA, CMFB, switch-capacitor network, both transmission gates |
| `spice/` | `sawcol_core` and `sawcol`, and the estimated wire loads outside the core |
| `layout/` | Magic script of the drawn core, its parts' configuration and the picture script |
| `crossings/` | corners of the crossings, run outside CI |
| `benches/` | ngspice testbenches, their shared surroundings in `benches/include/`, and the Tcl measurements that the benches run (`measure.tcl`, `bench_post.tcl`, `smallsignal.tcl`) |
| `model/` | real-number model of the column, its testbench, its bench and the SNR sweep |
| `flow/` | configuration, constraints and timing script of the sequencer's flow, and the gate-level current run |
| `rtl/` | phase sequencer |
| `tb/` | the sequencer's self-checking testbench and reset test, with their drivers |
| `doc/scripts/` | the plots, the datasheet tables and the README tables |
| `tests/` | tcltest suites, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
