# Design failures

Each entry is a failure met while building sawcol, with its cause and the fix now in the design or the benches.

## Pixel and bias

**Floating diffusion bootstrapped above vdd at the first reset.** In the column bench the floating diffusion started at 0 V, so the column rose under it at the first RS pulse and the source follower's gate capacitance pushed it to 2.2 V. The reset device cannot pull a node above vdd back down, and the first rows read a slow droop of 30 mV as signal. Fix: the bench starts the floating diffusion near its reset level with `.ic`, as previous frames would leave it.

**Photodiode driven into forward bias.** A photocurrent spread over the whole row discharged the small kit junction through zero, and ngspice stopped with a time step too small at the photodiode. Fix: the bench delivers each row's charge while TG is high, so it goes onto the floating diffusion through the open transfer gate.

**Dark rows read 30 mV.** The photodiode sat below the transfer gate's barrier and took charge from the floating diffusion at every transfer, a little more each row through the subthreshold gate. Fix: the bench starts the photodiode near the barrier. A dark row now reads about 10 mV at the typical corner, which is the pixel's own level and is measured on the column.

**Junction area off by 10^12.** The bench's diode was given area=4e-12, but the kit's models run with scale 1e-6, so the junction had no capacitance. Fix: areas and perimeters in square micrometres and micrometres.

**Slow dark rows read 350 mV.** The floating diffusion and the photodiode fell by 1 to 1.7 mV/us with no light. The cause was ngspice's gmin of 1 pS across every junction, which is 1.3 pA at 1.3 V into a node of a few femtofarads. Fix: every run sets gmin to 1e-15, after which the droop at the typical corner is 2 uV/us. At ff, 85 C the kit's own leakage still gives 0.3 mV/us on the floating diffusion, which is the pixel's dark signal and is measured on the column.

**Dark slow rows read 300 mV at ff, 85 C.** The photodiode was the kit's pw2nd junction of 1 um2, which leaks 2 pA there, and the floating diffusion's two separate drains leaked 0.58 pA. Fix: the photodiode keeps a kit junction (0.25 um2) for its capacitance, an equal junction in reverse bias cancels its saturation current, and the dark current is a stated figure. TG and RST share one floating diffusion (0.22 pA at ff, 85 C). A dark slow row now reads -0.3 mV at the typical corner and 9 mV at ff, 85 C, where the diffusion's own leakage over the 110 us between R and S remains.

**Swings depend on the row before.** After a bright row the column is low while RST is on, and as RST opens the column rises under the floating diffusion and lifts its reset level. A lit row after a dark one therefore reads up to a third lower at ff, 85 C in slow mode, and a dark row after a lit one reads tens of mV. Fix: the benches read the dark level after a dark spare row, and set their light from two calibration rows that follow a lit row.

**The overexposure bench stalls.** With a row lit at ten times full scale, both modes at the typical corner ran for over 100 s without reaching the end of the run, where a plain fast run takes 20 s. The overexposed row left the photodiode and the floating diffusion at ground, and the fall of TG then pushed the photodiode to -0.25 V. The kit's pw2nd junction, given an edge of 2 um, has a sidewall charge (php 0.2, fc 0.5) that breaks beyond 0.1 V of forward bias in ngspice. A ramp through that point reads a capacitance of plus and minus 57 fF where the junction has 0.4 fF. At the next rise of TG the photodiode sat on that point, and the step fell to 1e-15 s with no error, so the run crawled on. The area term alone is smooth. Fix: the photodiode is drawn as area only (0.32 um2, within 6% of the old capacitance from 0 to 1.3 V), and the bench needs no time limit. The fast run at the typical corner now takes 12 s.

**The row after an overexposed one read a pixel above vdd.** With one pixel for every row, the overexposed row left the column at 0 V, and the next reset raised it to 1.18 V under the same floating diffusion. The source follower's gate capacitance bootstrapped the diffusion to 2.29 V, which the soft reset cannot pull back, and the row read a reset level held by SEL. In an array the next row is another pixel. Fix: the overexposure bench reads row 2 from a second pixel on the column, which takes the light of ten times full scale, and rows 1 and 3 from the bench's own pixel. The two are selected in turn between rows.

**Column bench rows above their aims.** The column bench aims its three fast rows at 350, 175 and 0 mV from two calibration rows, but at the typical corner they reach 425, 197 and 23 mV (run of commit 261ac87). The first calibration row follows a dark row and the second a lit one, and a lit row carries part of its charge into the next, so the second step overshoots and the last row is not dark. Not fixed. The function row is judged over the swings that the bench reaches, and the settle and INL benches, which hold the swing rows, calibrate after a lit row.

**Dark slow rows read 9 to 11 mV at 85 C.** Before the sampling window was shortened, the inl bench reads its dark row at -0.36 mV at the typical corner and -0.06 mV at ss, -10 C, but 10.5 mV at ss, 85 C and 8.9 mV at ff, 85 C, against the row's limit of 1 mV. The floating diffusion leaks 0.22 pA to the well at 85 C, at ss and ff alike, and over the 110 us from the fall of R to the fall of S of a slow row that is about 10 mV at a conversion gain near 70 uV/e-. With that current fed back into the diffusion in a copy of the ff, 85 C deck, the dark row read -1.2 mV. Three changes to the pixel were weighed on an operating point of the pixel alone at ss, 85 C, with the diffusion held by a source, and none can meet the row:

| Attempt | Result |
|---|---|
| Smaller diffusion | It is already one minimum contacted strip (0.42 by 0.29 um) shared by TG and RST. A drawn change can trim its edge, never nine tenths of its leak. |
| Lower diffusion voltage | The leak is the junction's saturation current, 0.2192 pA at 0.9 V and 0.2200 pA at 1.3 V. |
| Larger diffusion capacitance | A tenth of the droop needs about ten times the capacitance, which takes the conversion gain to about 7 uV/e- and needs a well of 50 ke- for full scale. That pixel would be weaker for a fluorescence imager, so it was estimated and not built. |

What remains is the time between the two samples, so the sequencer now shortens it in slow mode. Three versions were run on the inl bench with the slow light scaled to the shorter TG:

| Window from the fall of R to the fall of S | Column sink in slow mode | Dark slow row | Why not kept |
|---|---|---|---|
| 22 us (ticks 22 to 43 of one us each) | 0.1 uA | 1.92 mV at ss, 85 C | over the 1 mV limit |
| 11 us (half a us each) | 0.1 uA | 0.35, -0.46 and -0.63 mV at ss 85 C, ss -10 C and ff 85 C | the column was still falling 11.8 mV/us at the end of a full-scale S at ss, -10 C, because 0.1 uA slews the line and C_S too slowly, so the sample was not the pixel's level |
| 11 us | 0.3 uA | 1.02 mV at ss, 85 C | over the limit by 0.02 mV |

The sequencer now runs the gap after R, TG and the gap before S at one clock a tick (2.5 us) and S at two clocks a tick (6 us), so the samples are 8.5 us apart, and tick 9, between RS and R, takes up the clocks saved, so the row stays 400 us long. The column sink adds eight units through a switch in slow mode, 0.3 uA in all, which slews a full-scale row within the first half of S. The dark slow row then read 0.79 mV at ss, 85 C, 0.54 mV at ff, 85 C, -0.03 mV at ss, -10 C and -0.03 mV at the typical corner, with INL of 0.11 mV at most, and at the end of a full-scale S the column moved 0.17 mV/us at ss, -10 C and 0.52 mV/us at ss, 85 C (each run `signoff sim signoff/sawcol.toml inl` at one corner). A run that saved the floating diffusion too showed that most of that slope is the diffusion itself, which keeps falling after a bright row as the bench photodiode's last charge crosses the closed TG (0.65 of 0.88 mV/us at ss, 85 C), and not the column line settling. Fast rows have the same tail. The slow supply current rose from 2.54 to 2.75 uA at the typical corner.

**Reference noise through the column sink.** The sink's gate sat on iref, so the reference diode's noise, four times larger on the sink, moved the column between the R and S samples and gave 266 to 274 uV of the fast column term at 85 C. A plain filter on the gate would have left the sink settling after a speed change. Fix: the sink's gate is held on 1 pF through a small switch that follows iref during RS and Y only, so it is refreshed in every row and a speed change settles during RS of the row that it starts. The reference now gives 27 to 32 uV of that term.

**Settling rows 388 mV after the sink's gate was held.** With the gate following iref during RS and Y only, the operating point left it near 0 V, because only leakage reaches a held node, and the 20 us of reset never refreshed it. The column sat at 1.08 V through reset and fell when the first RS turned the sink on, which dragged the floating diffusion down through the follower and then bootstrapped it to 1.64 V at the next reset. The calibration rows read 0.42 and 0.29 V in place of 0.35 and 0.37 V, and the settling rows reached 388 mV against their 380 mV. Fix: the gate also follows iref during the CMFB's C2 pulses outside R, which keep running while reset is held, so a column after power-up has its sink before the first row. The column benches also hold the column's RS input high for their operating point and first microsecond, so the gate starts where earlier rows would leave it, as the floating diffusion's `.ic` does. The calibration rows then read 0.351 and 0.373 V at the typical corner.

**Sink below saturation at the lowest column level.** The column bench's lowest level at ss, -10 C in fast mode is 65 mV, where the sink carries 93% of its saturated current. The sink bench puts the level below which it keeps less than 98% at 108 to 121 mV over the corners. In weak inversion that level cannot fall much below four thermal voltages (88 mV at -10 C), so a wider sink would gain little. Not fixed. The CDS reads the column as it moves, so the function row holds there (0.058 mV), and only the lowest fast rows at that corner lose a few percent of the sink's current.

**Rows over mismatch.** With 30 mismatch samples, the slow supply current at tt reached 3.48 uA (11 of 30 above 3 uA, sigma 0.33 uA on 2.84 uA), and at ss, -10 C the output common mode reached 42.5 mV at start-up in slow mode (3 of 30 above 30 mV), 32.4 mV after a mode change (1 of 30) and 35.2 mV in an overexposed slow row (2 of 30). Holding the sink's gate did not move the nominal slow current (2.841 uA before, 2.836 uA after). Not fixed. The OTA alone spreads its slow current and its output common mode by about as much over mismatch (sigmas of 0.265 uA and 9.9 mV in slow mode), so the fix most likely lies in its class-AB replicas and common-mode devices. The rows stay listed as pending with their figures.

**Mode rows read as not measured.** With the sink's gate held, the modes bench's row errors fell to 0.02 to 0.11 mV, and signoff took a figure that small against a 2 mV limit for one printed in volts. Fix: the bench lists error_mv as printed in mV.

**Slow current over 3 uA for a few mismatch samples.** With the redrawn OTA, 30 mismatch samples at tt give a slow-mode supply current of 2.598 to 3.075 uA (nominal 2.838 uA, sigma 0.127 uA), 4 of 30 over the 3 uA limit, against 11 of 30 before. The fast current spreads by the same 5%, which points at the reference: MREF is one unit, and every copy in the bias tree shares its mismatch. One attempt, not kept: four of the eight slow sink units taken out (0.2 uA of slow sink in place of 0.3 uA) read 2.744 uA nominal, but still 2.477 to 3.045 uA over the same samples with 2 over, because fewer units spread more, and the noise bench's held AZ state at tt in slow mode then found the column 5.4 mV from its transient value, still settling. A reference of several units, so that the copies no longer share one device's mismatch, is the next step; it is not built, and the row is listed in the pending list.

## Switches and switch-capacitor network

**Offset spread from the autozero switch race.** With the offset capacitors' VCM switches driven by AZ itself, the charge they inject when opening reached INN and INP while the AZ shorts still conducted, and the switching-time mismatch made the two sides differ (sigma 412 uV). Fix: those two switches take a delayed AZ from inside `sawcol_sc`, so they open 9 to 25 ns after the shorts. Sigma fell to 70 uV.

**CMFB switch charge moves the common mode.** The charge of the top-plate switches onto the refresh capacitors and cmc shifts the settled output common mode by 9 to 20 mV. Larger refresh capacitors reduced it. It is still open against the 30 mV startup row.

## OTA

**Latch at vss in the autozero connection.** With the outputs low, the inputs were low, the input pair was off, and the excess folding current held the outputs down where the CMFB could not recover them. Fix: two devices gated by the bias take the tail current into the folding nodes when the tail collapses.

**Latch at vdd with a common-mode differential pair.** A CM pair could correct only 8% of the folding current, and channel-length modulation at the rails used all of it. Fix: cmc controls a share of each folding source, which can correct more than the whole error.

**Mirror ratios set by width.** Widths of 1 against 2 um gave 10% current errors from the narrow-width effect and moved the output common mode by 117 mV. Fix: unit fingers of 0.5 um.

**Output PMOS in weak inversion at ff, 85 C.** Its gate sat 0.21 V below vdd, leaving the folding source and cascode in triode. Fix: the output PMOS runs in strong inversion and the output NMOS is lvt, to keep room between the two gates at ss, -10 C.

**Bias sinks out of saturation at ss, -10 C.** Sinks mirrored from the ibn diode had 0.3 V of vdsat where their drains sit at 0.13 V. Fix: they mirror from the lvt replica diode of the output NMOS.

**Cascode bias did not track.** An L of 20 um on the cascode diode put its gate at 0.30 V at ss, 85 C, with the cascode in triode. Fix: W 0.42, L 5, and a wider PMOS cascode.

**No solution at the ss corners.** The column stopped with a time step too small at ss, near the end of the spare row. The kit's nfet_01v8 at W 0.42 and L near 20 um has no DC solution under the ss parameters, even as a single device at zero bias, and two bias devices had that size. Fix: W 0.5, checked by sweeping every OTA device over Vgs and Vds at every corner.

**PMOS cascode out of saturation at ff.** The output PMOS's source-gate voltage at ff (0.48 V) barely covered the folding source's and cascode's saturation voltages. Fix: the PMOS mirror family uses 0.75 um fingers, and the cascode diode is shorter.

**Start-up common mode 32 mV off at ff.** Two errors partly cancelled. The bias block's NMOS mirrors ran at different drain voltages (0.68 V at the PMOS diode, 1.06 V at ibp), so ibp was 5 to 9% above ibn, and the OTA's cmref replica saw 0.74 V across its diode against 0.34 V in the folding sources. Fixing either alone made the error worse (48 mV). Fix: the bias block's PMOS diode is a copy of the OTA's ibp diode, and a cascode on vcp gives that diode the folding sources' drain voltage. The worst start-up error is now 5.6 mV.

**Slow-mode current over 3 uA.** The class-AB replicas (L 1.5 and 1.6) are longer than the output devices (L 0.5), and in weak inversion that sets a fixed exponential ratio, so slow mode ran the output stage at a fifth of its fast current instead of a tenth. A replica of the same length let the output PMOS's gate rise until the cascode above it left saturation at ff. Fix: the output PMOS is narrower (W 0.55), which raises its current density. The column draws 2.73 uA in slow mode at the typical corner.

**Output common mode moved with the speed pin.** The CMFB's reference and the NMOS cascode bias were one node, cmref, the voltage of a long diode, which fell about 330 mV from fast to slow. The sense capacitors hold cmc minus the output common mode, so the outputs moved by the whole step and each refresh removed a third of it (135 to 195 mV off vcm for a row or two). Fix: the common-mode control is an lvt pair (MCX on cmc, MCY on cmref) on its own tail, which balances at cmc = cmref whatever the speed, and the core ties cmref to vcm. The cascode bias is the OTA's own node vcn. The modes bench now prints the common-mode error of every row it reads: 17.6 mV at tt, 14.6 mV at ss, 85 C and 5.1 mV at ff, 85 C and 1.62 V, most of it the pair's systematic offset and the CMFB's switch charge.

**PMOS cascodes 14 mV over saturation in slow mode at ff, 85 C.** The output PMOS sat in weak inversion there, so ap was close to vdd and MPC1, MPC2 had 76 mV across them. A narrower MPC, a longer MCP and a different MCPS ratio each moved the room between the folding sources in fast mode and the cascodes in slow mode, never both. Fix: the output devices and their replicas are longer at the same W/L (L 0.8), which raises the output PMOS's source-gate voltage in slow mode. MPC1 and MPC2 now have 39 mV of margin (35 mV at 1.62 V), and MBPC 15 mV (22 mV).

**Gain under 70 dB at ff, 85 C and 1.62 V.** At low thresholds and low supply the output devices' drains left them with little channel-length resistance, and the gain fell to 69.0 dB in fast mode. Lowering the NMOS cascode bias alone moved the margin from MNS to MNC and left the gain at 69.1 dB. Fix: the longer output stage above (71.3 dB), with MCN W 0.55 so MNC and MNS share the room under bp (20 and 21 mV there).

**Common-mode margin 56 deg at ff, 85 C.** The common-mode pair with a cmc share of four times MPD gave the common-mode loop five times its former transconductance, and its crossover reached 1.9 MHz. Fix: a share of three (67 deg at ff, 85 C).

**Quiescent current set by replicas of a few square microns.** With the class-AB replicas and their mirrors one finger of W 1 and L 2 each, 30 samples at tt gave the output devices' quiescent current a sigma of 23% in slow mode and 12% in fast mode. A fit of the samples to each device's threshold put most of it on the replica current's path (MAN1, its copy MAS and the ibp copy MANS), not on the output devices. Fix: the replicas are single fingers of the output devices (MAP1 W 1 L 4 of MOP, MAN1 W 2 L 4 of MON), MAS and MCPS are copies of MAN1, and the ibp unit is W 3 L 12 for MBP, MPS, MANS and MCNS. The sigma is now 10% in slow mode and 5.5% in fast mode at tt, still above the 3% aimed for.

**A sink on ibn had no room under vfp.** MAS as a copy of the ibn diode (nfet_01v8, L 12) matched better than a copy of MAN1, but it needs 0.3 V and had -32 mV of margin at ss, -10 C in fast mode. Fix: MAS stays an lvt copy of MAN1.

**A longer copy did not track in slow mode.** MANS at L 12 against the L 3 unit of MBP carried 491 nA against 506 nA for MAS in fast mode, but 36 against 53 nA in slow mode, where the threshold difference between the two lengths acts exponentially. Fix: every copy keeps the finger of the device it copies.

**PMOS cascodes in triode at ff, 85 C.** Once the output PMOS was W 12, L 2 its source-gate voltage fell to 0.40 V at ff, 85 C, and MPC1, MPC2 had -119 mV of margin in fast mode. Fix: MOP at L 4 and a W/L of 1.5 per finger, which raises its source-gate voltage by about 0.15 V.

**No room under vfp at ss, -10 C.** With MOP at L 4, vfp sat at 0.07 V at ss, -10 C in fast mode and MAS was in triode. Fix: MFP and its replica MAP2 are wide and short (W 12 in six fingers, L 0.5), which lowers their source-gate voltage. MAS now has 76 mV there, and 56 mV in the worst of 30 samples.

**Slow-mode margin with the Miller capacitance split evenly.** With 1.8 pF from each class-AB gate to the output through the nulling resistor, the slow-mode margin at ss, -10 C was 54 deg. A larger resistor raised it but left a slow settling tail in fast mode (next entry). Fix: most of the capacitance sits on bp, whose device MON has most of the output transconductance (0.65 pF from ap and 2.9 pF from bp), which gave 70 deg in slow mode and 62 deg in fast mode at ss, -10 C on the loop bench.

**Settling at a 100 kHz row rate.** The settle_100k row (0.5 mV) held on main, but 6.9 pF of Miller capacitance per side read 4.2 mV at tt, and 4.1 pF with a nulling resistor of L 70 (about 33 kOhm) read 1.4 mV at ss, 85 C. The input pair slews the capacitance with half its tail current, and a resistor well above 1/gm of the output devices (about 10 kOhm in fast mode) puts a zero below the crossover, which leaves a slow tail (0.23 to 1.37 mV at ss, 85 C as the resistor went from L 55 to L 100). Fix: 3.55 pF per side and a nulling resistor of L 25 (about 12 kOhm), 0.36 mV at ss, 85 C. This caps the Miller capacitance, and with it the OTA's noise terms, at today's tail current.

**Output common mode spread in slow mode.** The common-mode pair's loads MPD and MPDY (W 0.75, L 3) run in weak inversion in slow mode, where their offset reaches the output in full, and the output common mode had a sigma of 10.3 mV over 30 samples at tt with the ideal CMFB stand-in (5.1 mV in fast mode). A larger pair (MCX, MCY W 8 L 2) did not move it. Fix: MPD, MPDY at W 1.5 L 6 and MPS3, MPS4 as two such fingers. The sigma is 7.0 mV in slow mode and 4.0 mV in fast mode, with 2 mV of standing error, and 5.7 and 3.5 mV once the ibp unit is L 12 (first entry).

## Simulation

**INL bench's top row under 350 mV at ff, 85 C.** In the clean-clone .ci/run of commit 7042be5 the inl bench stopped at ff, 85 C: its top row swung 349.99 mV, under the 350 mV that the inl_swing_high row asks of the bench, so the three INL rows gave no value there. The light of the later rows is set by two calibration rows, and the swing rises faster than the light at that corner, so the row aimed at 365 mV landed 15 mV short. Fix: the top row and the second calibration aim at 375 mV. The top row then swung 361.6 to 372.7 mV over the corners (clean-clone .ci/run of commit bc28487), inside the bench's 350 to 380 mV.

**CI over its CPU budget.** With every row over mismatch in CI, the clean-clone .ci/run of commit bc28487 took 256 CPU minutes of user time and 35.5 minutes on eight cores, against a budget of 150 CPU minutes on a two-core machine. The 30 samples of each row ran on the extracted core, where a run of a column bench costs several times that of the schematic: two runs at once on two cores took 86 to 92 s for a sample of the start-up bench (two columns from a 0 V supply through three slow rows), 65 to 66 s for the modes bench and 41 to 44 s for the idd bench, about 0.8 of what the same runs took in that CI. Scaled so, the run would have needed about 205 CPU minutes on two cores. Fix: the common-mode margin's samples left CI, because 30 of them read 66.1 to 68.6 degrees against 55 (clean-clone .ci/run of commit 7042be5), and the start-up and modes rows over mismatch, about 77 CPU minutes together, run outside CI with `make mismatch` (see the mismatch page). The clean-clone .ci/run of commit 4f6863d, held to two cores with taskset, then took 145.9 CPU minutes of user time and 75 minutes, with every row it judged as in the run of bc28487. The OTA's own phase margins were weighed as a shorter stand-in for the loop's and not taken: with their own feedback network they read 50 to 58 degrees in fast mode, against 61 to 64 for the column loop, so they do not measure the same thing. Still open: with the same rows and figures, the clean-clone .ci/run of commit 4011fab, held to two cores on 2026-12-25, took 181.3 CPU minutes of user time and 93 minutes, and two eight-core runs of commit e18994a that day took 164.3 and 229.0, so this machine's user time for the same work varies by a third from run to run, and the 4 CPU minutes of margin measured on 4f6863d are gone. Not fixed yet.

**Common mode rang at 6.5 MHz in slow mode.** Through every slow-mode Y the outputs swung 30 to 60 mV peak to peak at 6.5 to 8 MHz, the INL bench read 64 mV, and the small-signal benches found no DC state to hold. A held operating point kicked by 2 fC grew into the same ring with 5 ns steps, so it was the circuit, through the OTA's shared bias nodes vcp and vfn, which carry only 0.1 uA in slow mode. The return ratio at the OTA outputs did not show it, because that loop does not pass through the probes. Fix: 1 pF MIM decoupling on vcp (to vdd) and on vfn (to vss). Gear integration had hidden the ring at first, so every run keeps the trapezoidal rule.

**One misjudged CMFB edge moved a row by 1.5 mV.** At ss, 85 C a single C2 edge kicked cmc by 19 mV where every other edge gave 8 mV, an error of the trapezoidal rule at the default reltol and a 200 ns step. The common mode was still settling when R fell, so C_R and C_S sampled different common modes and the mid-scale row read 2.03 mV. Fix: every run sets reltol to 1e-4, which gives 8 mV at every edge and 0.5 mV on that row.

**Comparison in `let` wrote a file.** In ngspice, `let x = a > b` redirects output to a file named after b, so a check in the mode bench always read false. Fix: the `gt` operator.

**Held Y state with no operating point.** After the output stage changed, the noise bench's held Y state at tt in fast mode failed every operating-point method and stopped. Fix: the held decks start every checked node from its transient value with `.nodeset`.

**False operating points of the OTA benches.** At ss, -10 C in fast mode, 11 of 30 samples of ota_op found a state with ibp near -2e7 V and both outputs at vdd. The benches' bias sources are ideal, so nothing stops ibp from falling once MBPC is off, which the bias block's mirrors would. Fix: a diode from vss to ibp and from ibn to vdd in every OTA bench, which leaves the working point untouched. The OTA benches' starting guesses now follow the class-AB gates of the Miller version (ap between 1.05 and 1.25 V, bp near 0.5 V).

**Held AZ state latched at vdd.** On the schematic core at ss, -10 C in slow mode the held AZ state of the loop bench found no operating point, and ngspice's transient operating point ended with both outputs at vdd and the class-AB gates near 0.2 V, 713 mV from the transient. The start-up bench at the same corner reached the working state from both of its starts. Fix: pass one records every inner net of the OTA as it does for the extracted core, and the held decks start there. The class-AB gates ap, an, bp and bn are also among the nodes that the held decks compare with the transient.

## Sequencer and co-simulation

**d_cosim lost phase edges.** The Icarus co-simulation cannot go back in time. Whenever ngspice cut or rejected a step after Icarus had run, the run printed "time reversal" and R came out 2.75 us instead of 3.0. A maximum step of 20 ns only made it rarer. Fix: the d_cosim model's delay is 200 ns and every column deck runs with a maximum step of 200 ns, so each output is scheduled ahead of the analog time and no step is ever truncated. The phases are all late by the same 200 ns, which no figure sees.

**A lost phase edge at 8 MHz.** With a 200 ns delay and step, one smp fall and one S fall never appeared at the 8 MHz clock, whose period is 125 ns. Fix: the settle bench limits the step to 100 ns, and it checks the width of smp and that Y was held, so a lost edge voids its figures.

**A second analysis after the transient is void.** An `op` after `tran` restarts d_cosim, and Icarus refuses to run its simulation again. `.if` cannot take the sequencer out either, because it stops ngspice from ordering the kit's parameters. Fix: the loop and noise benches run two ngspice passes from `benches/smallsignal.tcl`, the second with the phases held by bench sources.

**Kit buffer wired in the wrong order.** sky130_fd_sc_hd__buf_2 was wired as (A, X, ...) rather than A VGND VNB VPB VPWR X, which left its output at 0.49 V. Fix: the kit's port order.

**SystemVerilog keywords and casts.** Icarus rejected bench variables named `before` and `until`, and an enum in a ternary without a cast. Fix: other names, and if/else.

**Icarus crashed on the pair table.** The sequencer testbench's list of phases that share a node was first written as a function that returned a bit mask for each pair from a `case`, built by shifting a local variable. A task looped over those masks. vvp then died with a segmentation fault before printing anything. The cause inside Icarus was not isolated. Fix: a plain function that says whether two phases share a node, with each pair named once. With this fix, the bench reads 0 failures on the sequencer. A copy of the sequencer with S overlapping R made it print "s rises while r is high" in a one-off run that is not kept as a test.

**Reset left power-up phases high.** HOLD, ENTRY and the wait states never assigned the column phases, so a sequencer that powered up in one of those states with Y or R high kept it high, beside AZ, for as long as reset was held. A simulation from unknown registers cannot show this, because `case` takes the default branch on an unknown state code and loads every output. Fix: ENTRY clears the column phases and raises AZ only on a tick that starts with Y low, and HOLD goes back through ENTRY while any column phase is high or AZ is low. The reset test loads random levels into every register and both clock-gate latches, 200 times. With the HOLD check taken out of a copy, it printed 42 trials with AZ low and several with column phases high after 80 clocks of reset.

**A nine-bit prescaler broke reset from random levels.** When the slow sampling window (a nine-bit prescaler and a tick 9 of 426 clocks) was joined with the clock gating and its reset test, 200 power-ups from random register levels gave 15 level errors and 20 rows that never started. A prescaler that powered up above its tick's last count counted on to 511 and wrapped before it stepped, and ENTRY in tick 9 of a slow row waited the tick's 426 clocks to raise AZ; both outlast the 80 clocks of reset that the column benches hold. With the prescaler stepping at or past the last count, one trial still failed, in ENTRY at tick 9. Fix: the prescaler steps at or past the tick's last count, and every slow tick outside RUN takes 20 clocks. The reset test then read 0 errors, 0 level errors and 0 unknown outputs, with new cases of reset in tick 9, in the one-clock gaps, in TG and in S of a slow row.

**Icarus would not load registers from a testbench by force.** A force of the state register through an enum cast from another module does not elaborate, and a force with a variable on its right-hand side is only half supported. Fix: the state is a plain vector with named codes, the reset test loads registers by hierarchical assignment, and it forces the clock gates' enables to constant levels only.

**A gate-level row went wrong with a longer time step.** The supply current deck of the routed sequencer ran right in fast mode with ngspice's maximum step at its default of 1 ns (RS at tick 1 and Y at tick 46 of the first row after reset). With a maximum step of 25 ns, and a print step of 10 ns or 1 ns alike, the first row started eight ticks late and the next one came 60 ticks after it, so the tick counter took wrong values. The cause was not isolated. The flow's timing of the same netlist meets setup and hold at both corners with a 5% derate. Fix: the deck keeps the 1 ns maximum step, and the script checks that RS and Y rise once in the row at their ticks and that spd holds the mode, so a row that ran wrong gives no current. A slow row then costs far more CPU time than a fast one, because the step stays at 1 ns for all 400 us.

**The gate-level rows still went wrong at the 1 ns step, because of the trapezoidal rule.** With the clock tree of clkbuf_2 cells (below), the first four ticks of a slow row from reset raised RS two clocks early, the fast row never raised Y, and two segments of a slow row started from the RTL's register levels ended four clocks ahead of the RTL. A run that saved one prescaler flip-flop's internal nodes showed why: one step of 0.53 ns taken across the clock's falling edge at the input buffer pulled the flip-flop's master and slave nodes to mid-rail while its own clock pin was still high, and bit 2 of the prescaler flipped, so the count went from 3 to 7. The same run with ngspice's Gear integration counted 0, 1, 2, 3 as the RTL does, with no node moving before its clock. This was the cause of the failures with the longer step above too. Icarus, running the routed netlist with the kit's functional cell models, raised RS, R and Y at the RTL's times. Fix: both current decks use Gear integration, with a time step of at most 5 ns, and every run checks its flip-flops or its phases against the RTL. The trapezoidal figures of the earlier runs (6.69 uA fast, 3.61 uA over the first four slow ticks) are not used.

**The stock clock tree was sized for speed on a clock that never stops.** The flow's stock clock tree synthesis built the free clock's tree from seven clkbuf_16 cells, two of them delay buffers that matched its latency to the gated trees', beside four more clkbuf_16 on the gated clocks, all for a sequencer of 32 flip-flops. The free clock switches at 4 MHz in slow mode too, and the first four ticks of a slow row drew 3.61 uA in a trapezoidal run (see above) against the architecture's estimate of 0.6 uA. Fix: the flow builds the tree from clkbuf_1 and clkbuf_2 cells, without insertion delay and without dummy loads (`CTS_ARGS` in `flow/config.mk`). The free clock now drives three clkbuf_2, and the flow still meets setup and hold at both corners with a 5% derate. With Gear integration the first 100 clocks of a slow row then drew 1.69 uA and the whole row the figure in the README. The runs before and after the change differ in their integration too, so the tree's own share was not separated, and the whole row stays well above the estimate of 0.6 uA: the prescaler's nine enable flip-flops, the two gates' latches and the tree still switch at 4 MHz.

## Noise

The noise row (at most 300 uV at 85 C, both modes, every corner) is not met. The first landing read 973 to 1383 uV. Each attempt below gives what changed, its figures (uV, total with the Y-output, held-input and column-sample terms) and its largest devices, all from the noise bench at 85 C. The method and the tables are in the noise estimate's user guide.

**Weighting by the sampling instants.** The Y-output and held-input terms were integrated from 1 Hz with no weight for the AZ storage. They now take half of the difference weight of the instants of AZ's fall and smp's fall. On the same circuit (commit 23485ac, tt) the old method gives 629 uV in fast mode (312, 292, 462) and 942 uV in slow mode (605, 560, 455), the new one 628 uV (310, 291, 462) and 941 uV (604, 560, 455). The noise that the offset storage cancels was a few uV of these terms, so nearly all of the change below is the circuit.

**Attempt 1: a common-mode pair (commit 23485ac).** The replica control device MCX (W 0.5, L 20) became one side of an lvt pair on vcm with a cmc share of four times MPD. Run at tt only: 628 uV fast (310, 291, 462) and 941 uV slow (604, 560, 455), against 1331 and 1085 uV before. The bias mirrors left the column term, which is now led by bias.mref 289, bias.msink 149, pixel.msf 125, sc.s.m1 94 and ota.mcx 91 in fast mode, and by ota.mns2 215, bias.msink 125, ota.mpc2 123 and ota.mct 122 in slow mode. The Y-output and held terms did not move: ota.mns1 and mns2 (125 to 370 each) and ota.mpc1 and mpc2 (110 to 210) lead both.

**Attempt 2: the Y-state terms (not kept).** Each change below was run at tt in both modes on attempt 1's circuit and then taken out, because none moved the share of the sinks and cascodes by more than a fifth.

| Change | Fast | Slow | Effect |
|---|---|---|---|
| Cc 2 to 4 pF | 600 (287, 275, 450) | 921 (596, 550, 437) | input pair 93 to 66 uV, MNS and MPC unchanged |
| 0.2 pF from ap to bp and an to bn | 645 (332, 303, 462) | 809 (503, 467, 427) | slow MNS 361 to 284 uV, fast a little worse |
| 0.2 pF from ap, an to vdd and bp, bn to vss | 722 (299, 383, 534) | 1005 (532, 641, 562) | the input pair's share rose in both states |
| 1 pF more on each output | 609 (285, 278, 461) | 875 (548, 518, 445) | the shelf above 3 MHz narrowed |
| 70 fF from ap to outp and an to outn | 647 (294, 317, 481) | 813 (494, 440, 473) | the slow peak moved up and sharpened |
| input pair W 40 to 16 | 629 (309, 293, 462) | 940 (602, 560, 455) | none |
| vcp and vfn decoupling 1 to 3 pF | | 938 (604, 560, 450) | none |
| MNS 1.5 to 1.0 uA | operating point check failed | 1130 (738, 699, 495) | MNS 361 to 443 uV |

**Attempt 3: a longer output stage and a share of three (commit eca5bdf).** Made for the cascode margin and the gain at low supply, and kept. Run at every corner: 615 uV fast and 754 uV slow at tt, 610 and 749 uV at ss and 1.62 V, 623 and 727 uV at ff and 1.98 V. The slow Y-output term fell from 604 to 452 uV at tt. Largest devices: ota.mns1 and mns2 (123 to 256), ota.mpc1 and mpc2 (102 to 151) and the input pair (87 to 98) in the Y-output and held terms, and bias.mref (258 to 274) with pixel.msf (103 to 132) in the fast column term.

**On the extracted core (commit 4550f2d).** The noise bench now simulates the drawn core's extraction. It reads 606 uV fast and 699 uV slow at tt, 580 and 673 uV at ss and 1.62 V, and 620 and 700 uV at ff and 1.98 V, against 615 to 758 uV for the schematic of the same commit. The extracted output load lowers the slow Y-state terms, and the leaders are the same MNS, MPC and MREF devices, so the row stays pending for the reasons below.

The best figure on the schematic is 610 to 754 uV, so noise work stops here. What is left comes from MNS and MPC above the loop's crossover, where their noise current enters the class-AB gates outside the path that Cc compensates, and from MREF through the sink in fast mode. A filter on the sink's gate below the row rate would leave the sink settling between R and S of the first fast row after a speed change, which the modes row does not allow.

**Attempt 4: Miller compensation from the class-AB gates (branch wt12-ota).** Cc from the folding node gave way to capacitors from ap and bp through a nulling resistor to each output, so that the current of MNS integrates as the input pair's does (its noise bandwidth fell from 32 to 2 MHz in fast mode in the AZ state, see the noise guide). Each step below was run on the schematic with `--schematic`, at ff_85C_1v98 unless marked tt (tt_27C_1v80), at 85 C, slow and fast, with the Y-output and held-input terms in uV.

| Step | y_output | az_held | Largest devices of y_output (uV) |
|---|---|---|---|
| 1.8 pF from ap and from bp, nulling resistor L 40 (commit 58327c4 with its first resizing) | 186, 168 | 172, 159 | ota.mns 60, ota.m 60, ota.rz 47, ota.mon 44 |
| 2.3 pF from each gate, resistor L 70, larger replicas | 174, 168 | 168, 160 | ota.mns 75 slow, ota.rz 52 fast |
| 3.5 pF from each gate, resistor L 50 | 151, 146 | 155, 150 | ota.mns 62, ota.m 48, ota.mon 50 fast |
| the same, cmc share and MNS at 1 uA, resistor L 40 | 140, 138 | 150, 148 | ota.mns 53, ota.m 47, ota.mon 50 fast |
| tt, the same | 134, 134 | 172, 167 | ota.mns 50, ota.m 45, ota.mon 48 fast |
| 2.05 pF from each gate, resistor L 70 | 168, 167 | 165, 160 | ota.mns 67, ota.m 60, ota.rz 53 fast |
| kept: 0.65 pF from ap and 2.9 pF from bp, resistor L 25 (commit 418e335) | 169, 157 | 162, 156 | ota.m 67, ota.mns 64, ota.mon 43 to 51 |
| tt, kept | 162, 151 | 181, 174 | ota.m 64, ota.mns 61, ota.mon 40 to 49 |

The third to fifth rows reached the Y-output budget of 130 uV most closely, but their capacitance left the 100 kHz row rate 4.2 mV from its final value at tt, and the sixth left it 1.4 mV at ss, 85 C, against 0.5 mV (see the OTA's entries above). The kept circuit is the largest capacitance that settles there. The cascodes MPC have left the ranking, and the resistor's noise fell with its length. What remains in the Y-output term is the input pair and MNS integrating on the Miller capacitance, and the output devices, whose noise reaches the outputs over their own bandwidth. Both fall only with more capacitance, which needs more tail current to slew, and the slow mode's 3 uA has about 0.15 uA of room at tt. The held-input term is led by the network's AZ and feedback switches (42 to 58 uV each). Totals on the kept circuit: 422 and 501 uV at ff, 85 C, 419 and 486 uV at tt, 85 C (slow, fast), with the column term (342 to 449 uV, led by bias.mref in fast mode) the largest. The ibp unit's lengthening to L 12 (commit 57cc38c) raised bias.mref's share of the fast column term from 258 to 294 uV at tt, against 420 and 476 uV at ff and 418 and 466 uV at tt with the L 6 unit. That share reaches the column through the sink, and a held sink gate is planned to remove it.

**Attempt 5: the common-mode loop's shares (branch wt12-noise).** With the sink's gate held, most of the OTA's part of the column term is its output common mode, which INP carries in the AZ state and the R and S samples take apart. The loop senses cmc with MCX, which runs in weak inversion into the MPD diode, and MPS3 and MPS4 copy that current to fp and fn. Its transconductance is therefore the cmc share over n Vt, whatever the ratio k of MPS3 to MPD, and its bandwidth grows with it. A noise current at fp or fn (MNS, MT, MPS or a bias line) then adds power in proportion to one over the cmc share, while the noise of MCX, MCY, MCT and MPD, which enters at cmc, adds power in proportion to k. The two bias lines enter with opposite signs. Noise on ibp reaches fp through the fixed share MPS1 alone, and noise on ibn through MNS and half of MT, less the cmc share's copy of MCT. With the old shares (1 uA fixed, 1 uA under cmc, k of 2) each line weighed 1 uA per unit of relative noise, and with a fixed share of 0.5 uA each weighs 0.5 uA.

Each step below was run on the schematic at tt_27C_1v80 and 85 C (`--schematic --samples 0`). The Y-output and held-input terms stayed at 162.0 and 180.3 uV in slow mode and 150.5 and 173.3 uV in fast mode in every step, so the table gives the column term and the total.

| Step | Column, slow (uV) | Column, fast (uV) | Total, slow (uV) | Total, fast (uV) | Kept |
|---|---|---|---|---|---|
| start (commit 1523287) | 318.3 | 321.2 | 400.2 | 394.8 | |
| a: fixed share 0.5 uA and cmc share 1.5 uA at k of 3 (MPS1 and MPS2 W 3 nf 1, MPS3 and MPS4 W 4.5 nf 3) | 293.8 | 291.2 | 381.0 | 370.9 | no, pm_cm 53.3 deg at ff_85C_1v98 in fast mode |
| b: a with a common-mode tail of 2 uA and k of 1.5 (MCT W 4 nf 4, MPD and MPDY W 3 nf 2) | 269.8 | 268.9 | 362.7 | 353.5 | the branch's choice, not taken into the design (below) |
| c: b with MCX and MCY W 16 nf 4 | 273.4 | 272.3 | 365.4 | 356.1 | no |
| d: b with the gates of MPM and MIBP on the held sink gate | 270.1 | 263.5 | 363.0 | 349.5 | no, 6 uV in fast mode only |
| e: b with MPD, MPDY, MPS3 and MPS4 at L 12 | 279.2 | 311.0 | 368.7 | 385.7 | no, ota_saturation -0.27 mV at tt in fast mode |
| f: b with a fixed share of 0.25 uA and k of 1.75 (MPS1 and MPS2 W 1.5, MPS3 and MPS4 W 5.25) | 265.8 | 264.3 | 359.7 | 350.1 | not run on the other benches |

Step a behaved as the analysis predicts. The bias tree with ota.mbn and ota.mbp fell from 157 to 73 uV of the slow column term, and MCX, MCY, MCT and MPD together rose from 132 to 158 uV, the square root of 1.5 that k predicts. Step b brought those four back to 111 uV slow and 85 uV fast. In step b the slow column term is led by sc.s.m1 96, pixel.msf 93, ota.mct 69, sc.azp.m1 67, sc.fpv.m1 65, ota.mns2 55 and ota.mpd 54, and the fast one by pixel.msf 104, sc.s.m1 99, the four sink units at 65 each, sc.azp.m1 62, sc.fpv.m1 60 and bias.mref 55. Wider MCX and MCY raised the column term by 3 to 4 uV. Longer mirror devices on vbc left MPS3 short of saturation (0.350 V across it against 0.350 V of vdsat).

Step b was run with `--schematic --samples 0` on the column, settle, modes, startup, loop, ota_op, ota_ac, class_ab and idd benches at tt_27C_1v80, ss_m10C_1v62, ss_85C_1v62 and ff_85C_1v98, and every row held.

| Row | Worst after b | Where | Before b |
|---|---|---|---|
| function | 0.24 mV | ff_85C_1v98 | |
| settle_100k | 0.369 mV | ss_85C_1v62 | |
| modes, modes_cm | 0.165 mV, 7.13 mV | ff_85C_1v98, ss_m10C_1v62 | 0.170 mV, 6.73 mV at ss_m10C_1v62 |
| startup_modes | 4.46 mV | ss_m10C_1v62 | 6.38 mV |
| pm_diff | 61.9 deg | ss_m10C_1v62, fast | 61.9 deg |
| pm_cm | 63.2 deg | ff_85C_1v98, fast | 67.7 deg |
| ota_saturation | 61.3 mV | ff_85C_1v98, slow | |
| ota_gain, low supply | 99.1 dB, 95.7 dB | ff_85C_1v98 | |
| class_ab | 13.7 | ss_85C_1v62, fast | |
| idd_fast, idd_slow | 20.43 uA, 2.964 uA | tt_27C_1v80 | 19.33 uA, 2.838 uA |

The common-mode loop's crossover at ff, 85 C in fast mode rose from 437 to 601 kHz with its transconductance, and its margin fell by 4.5 degrees. The larger tail costs 0.126 uA in slow mode, which leaves idd_slow 36 nA under its limit and makes the idd_slow_mismatch row, already missed, worse. Over 30 mismatch samples at tt_27C_1v80 (`--samples 30`), idd_slow spans 2.714 to 3.213 uA with 14 of 30 above 3 uA, against 2.598 to 3.075 uA and 4 of 30 on commit 1523287 with the same seeds. Over 30 samples at ff_85C_1v98 in fast mode, pm_cm spans 61.8 to 64.2 degrees and pm_diff 60.2 to 64.6 degrees. Step f would need no more current than b, but its fixed share is a quarter of the folding source.

Step a would have cost no current, but it was run on the same benches and corners after b and missed pm_cm, with 53.3 degrees in the AZ state at ff, 85 C in fast mode (fc_cm 615 kHz). It most likely lost the margin at the vbc node, where the MPD diode drives three times its own gate area in each of MPS3 and MPS4, against 1.5 times in step b. Its other rows held, with idd_slow at 2.838 uA at tt as before. Step a's noise at the other 85 C corners was 376.2 and 373.7 uV at ff and 415.5 and 396.7 uV at ss (slow, fast).

Step b at the other 85 C corners (slow, fast, with the Y-output, held-input and column terms in uV):

| Corner | Slow total | Terms | Fast total | Terms | Before (slow, fast) |
|---|---|---|---|---|---|
| ff_85C_1v98 | 355.3 | 169.4, 161.4, 267.4 | 350.0 | 156.9, 155.6, 271.5 | 399.1, 398.5 |
| ss_85C_1v62 | 400.6 | 155.6, 226.6, 291.4 | 384.5 | 145.0, 215.0, 283.9 | 429.8, 417.9 |

Step b was not merged. It lowers the estimate by about 40 uV and leaves the row 50 to 100 uV over its limit, and it costs 0.126 uA in slow mode, which moved idd_slow_mismatch from 4 to 14 samples of 30 over 3 uA. The design keeps the shares of commit 1523287.

The row is still missed. The switch-capacitor network's switches, the follower and the line resistance give about 184 uV of the column term, and the sink's own units 102 uV slow and 129 uV fast, none of which the OTA sets. Without any OTA or bias share the column term would still be 210 to 225 uV at tt, and the total about 320 uV with today's Y-output and held-input terms. The held-input term at ss, 85 C (215 to 227 uV) is led by the network's AZ and feedback switches, which are outside this change.

**Where the row stands after the changed design.** Three changes were kept on the way: the sampling and offset capacitors doubled to four 15.6 um units each (commit 401e860; 614 to 546 uV fast and 788 to 699 uV slow on the old OTA, see the noise guide), the Miller compensation of attempt 4, and the held sink gate (merged in commit 1523287), which took bias.mref's 266 to 274 uV out of the fast column term. Together, at tt and 85 C, the schematic reads 400.2 uV in slow mode (y_output 161.9, az_held 180.5, column_samples 318.3) and 394.8 uV in fast mode (150.5, 173.4, 321.2), and the extracted core of commit 245c940 reads 391.6 and 391.8 uV (158.7, 160.8, 319.8 and 147.3, 154.5, 328.6). Attempts 4 and 5 and this combination are the three recorded attempts on the changed design, and all three miss. The Y-output term is held at about 150 uV by the settling of the 100 kHz row rate, which caps the Miller capacitance; the held-input term by the AZ and feedback switches' kT/C on the offset capacitors; and the column term by the S and AZ switches, the pixel's follower and the sink's own units, about 210 to 225 uV at tt even with no OTA or bias share. With today's capacitors the estimate therefore cannot fall much below about 320 uV, and the row stays listed with its best figure.

## Core layout

**Every device drawn at the origin.** The kit's MOS generator resets the box to the origin before it draws, so devices drawn in turn landed on top of each other, and LVS of the switch-capacitor network found only one capacitor and four transistors. Fix: each device size is drawn once into a cell of its own, placed as an instance by its origin, and the core is flattened before it is written.

**Via pads of short devices too close.** On a one-finger device with L of 0.15 um and W of 0.42 um, the drain's via at the top of its strip and the source's via at the bottom overlap in height, and their metal1 pads, widened sideways, came 0.08 um apart (met1.2). Fix: the vias on source and drain strips take their extra metal1 enclosure above and below.

**Trunks too close to the capacitors.** Metal3 trunks 0.8 um from a MIM capacitor failed capm.11 (1.34 um to unrelated metal3) and capm.2b (1.2 um from a bottom plate). Fix: the channels beside capacitor rows keep 1.6 um of margin.

**Planted fault no longer applied.** A reordered common-centroid pattern, tried so that no unit of C_R sat beside one of C_S, changed the lines that the capacitor-unit fault patches, so the fault could not be planted and caught nothing. Fix: the array keeps its first pattern, which is common-centroid for all four capacitors as well, and the patch applies again.

**Joined reference net without a track.** Once the OTA's cmref input and the CMFB's reference both became vcm in the core, the devices' pins were renamed but the channels still listed cmref, so the router stopped with "net vcm has no track in channel ota_n3b.up". Renaming the tracks alone would put vcm twice in the CMFB's channels, which the router refuses too. Fix: the core joins cmref onto vcm in the track lists as well, where a joined net keeps its first track and a track left empty is dropped. The parts drawn alone keep cmref as a port.

**Column error of 2.4 mV on the extracted core.** The first extraction of the merged core read 2.36 mV on the column bench at tt (row errors -2.13, -2.36 and -0.96 mV), against 0.41 mV for the schematic with estimated wires, so the function row missed. Runs of the extracted deck with chosen coupling capacitors removed gave two causes, each about 0.8 mV. When S opened, the inverter output of its switch reached ls with 1.02 fF against 0.65 fF from R's to lr, because the gate columns climbed past the ls trunk to a track above it. And ls, which moves during S while lr holds its sample, coupled 5.8 fF into lr, about 1 fF of it between their parallel trunks over the array. Fix: the inverter outputs take the p row's nearest track, and vss runs between the lr and ls trunks of each array row. The couplings became 0.76 and 0.43 fF with the gates' own 0.67 and 0.58 fF, lr to ls became 4.4 fF, and the column bench read 0.65 mV at tt.

**Column line kicked by R.** On the extracted core the INL bench read a 12 to 19 mV error on every lit slow row and a top swing of 335 to 346 mV at tt and ff, 85 C (run of commit b015aff), where the schematic read 0.2 mV. The column's trunk in the network's channel ran beside the r trunk, with 10.3 fF between them against 0.8 fF to s. Each fall of R kicked the 1 pF column line down by 18 mV within half a nanosecond, and the line took about a microsecond to recover through the pixel's follower. The sample on C_R was barely moved, but the bench reads the column at R's fall and caught part of the kick, so it saw a smaller swing than the readout did. Fix: the y trunk, which is still during both samples, runs between col and r. The coupling to r fell to 1.4 fF, and the bench read an INL of 0.47 mV at tt and 0.97 mV at ff, 85 C. The kicks of R and S still differ, so every column bench now reads the column 2 ns before R and S fall, and the calibration holds stop following it as the phase starts to fall. INL then read 0.12 mV at tt and 0.20 mV at ff, 85 C.

**No held operating point on the extracted core at ss, -10 C in slow mode.** The loop bench's held AZ state failed every operating-point method under the sign-off command's own ngspice settings (ngbehavior=hsa), which the same deck run by hand without them did not show. The held decks started only the checked nodes from the transient, and the extraction's other inner nets from ngspice's own guess. Fix: on the extracted core, pass one records every inner net of the core at both states, and the held decks start each of them there with `.nodeset`. The state then converges without stepping, within 2 mV of the transient at all 34 checked nodes.

**Recovery from an overexposed row 2.8 mV on the extracted core.** At ff, 85 C in slow mode the first normal row after an overexposed one read 2.79 mV against 2 mV (0.48 mV on the schematic). When S closes, ls jumps from wherever the last row's Y left it to the column, and 4.4 fF of wiring between ls and lr carried a share of that jump onto C_R's held sample. After an overexposed row the jump is far from its usual size, so the share no longer cancels. With that one capacitor removed from the extracted netlist the row read 0.75 mV. Fix: the array's pattern puts no R unit beside an S unit, and a vcm shield runs between each row's plates and its lr trunk. The coupling fell to 1.6 fF and the row read 1.44 mV. The layout fault's patch follows the new pattern.

**Outputs coupled to one side.** The extracted core coupled outp to vcm by 24.1 fF and outn by 0.5 fF, and col to outn by 17.4 fF and outp by 0.6 fF. Every spine stood in one band right of the rows, so each output's trunks ran beside different nets. Fix: the core is mirrored about one axis, with each pair of mirror nets on one track and shared nets running the whole width from a spine in each band. The coupling bench then read a largest difference of 0.64 fF (xota_vfp against outp and outn).

**AZ delay capacitor in a switch row.** Placed on the axis of the switch rows, C17 met metal3 trunks 0.6 um from its plates (capm.11 and capm.2b). Fix: it sits alone in a row below the array, with the 1.6 um margin of the capacitor rows.

**Trunk of one pin too small.** A trunk whose only pin lay on its spine was 0.5 um long, under the least metal3 area (m3.6). Fix: a trunk is at least 0.8 um long.

**Column beside a full-width r trunk.** Run as shared nets, r and s crossed the whole core, and the column's trunk beside r coupled 15.5 fF to it and 0.5 fF to s. That is more than the 10.3 fF that once kicked the column at every fall of R. Fix: r and s are drawn as mirror partners on one track, each reaching its own half, and the column runs between vdd and y. Both couplings read 1.1 fF.

**Column error of 2.5 mV from the mirrored array.** The first mirrored array read a column error of 2.55 mV at tt on the extracted core against 0.03 mV on the schematic, so the function row missed. Its columns gave C_FN 109.5 fF of wiring to inn against 98.6 fF for C_R, because the fn spine ran beside the inn spine in the band, and the gain followed the ratio. Fix: the inputs' spines sit between quiet nets away from lr and fn, vss runs between the lr and fn trunks, and the units of C_R are flipped so that no bottom plate of C_R or C_FN faces a top plate. The wiring became 96.4 and 94.3 fF, and the column bench read 0.22 mV.

**Capacitor slip stopped the router.** A unit of C_S drawn where a unit of C_R belongs put inp and ls pins in the left half, where their trunks overlapped inn and lr on the shared tracks, so the layout fault could not be built. Fix: the fault draws a unit of C_FN where C_R belongs (and by the mirror C_FP where C_S belongs), and a spined net's track that a slip leaves without pins is left out with a note. LVS still finds both capacitors' areas wrong.

**Output common mode 15 mV off on the extracted core.** After the redraw, the extracted core read an output common mode 19 to 23 mV from vcm at ss, -10 C and 1.62 V in slow mode (overexposure_cm 23.03 mV, startup 19.44 and 22.19 mV, modes_cm 21.85 mV), where the schematic read 4.5 to 7.4 mV, and over 30 mismatch samples there the three rows reached 40 to 45 mV, with 4 to 10 samples of 30 over the 30 mV limit. At ff, 85 C the nominal rows themselves missed: overexposure_cm 36.27 mV, startup_modes 33.69 mV and modes_cm 30.90 mV (clean-clone .ci/run of commit 7042be5 on 2026-12-25). Runs of the overexposure deck at ss, -10 C in slow mode, with groups of the extraction's capacitors removed, found the cause: with every capacitor that touches the plates of the refresh capacitors C3 and C4 removed it read 7.03 mV, with every one touching cmc removed 24.2 mV, and with c2 to cmc alone removed 18.3 mV. The c1 trunk ran two tracks from the rpt and rnt trunks over 66 um of the channel above the CMFB's p row, 2.81 fF each, and az_b ran beside them below the capacitor row, 0.80 fF each. At each fall of c1 the top plate keeps part of that charge and hands it to cmc in the next C2 pulse, so the common mode settles where the refresh capacitor (about 92 fF) takes the charge back, some 15 mV away. Fix: a vss shield runs the whole width between the top plates' trunks and the switching lines in both channels, and the spines of cmc, rpt and rpb stand between vcm and outp in the bands, away from those of c1 and c2. The couplings fell to 0.44 fF (c1 to rpt), 0.06 fF (az_b to rpt) and 1.06 fF (c2 to cmc, from 2.22 fF), and at ss, -10 C and 1.62 V the extracted core read overexposure_cm 4.58 mV, startup_modes 3.57 mV and modes_cm 3.60 mV (`signoff sim` of each bench at that corner, `--samples 0`). The core grew from 75,022 to 75,270 um2, and `signoff/sawcol_core.toml` passed on it. At ff, 85 C the same nominal rows read 4.98, 1.91 and 4.93 mV. Over the same 30 mismatch samples at ss, -10 C and 1.62 V (`--samples 30`), startup_mismatch read 1.34 to 26.27 mV, modes_cm_mismatch 2.82 to 22.49 mV and overexposure_cm_mismatch 0.38 to 27.35 mV, every sample within 30 mV. Two rows that the shields did not touch missed in the CI of 7042be5 and stay listed: overexposure_recovery (2.05 mV at ss, 85 C in slow mode, 2.04 mV after the shields and 1.87 mV on the schematic), and the model's agreement, which read 0.953 mV there and 1.005 mV after the shields moved the bands' spines.

**A planted fault that no longer applied, and could not have been caught.** In the clean-clone .ci/run of commit 7042be5 the fault `cap_unit_left_out` stopped with an error: its patch still named the 11 um units that the doubled capacitors had replaced, so it had not applied since then. Mended for the 15.6 um units, it applied, but the model's gain moved by nothing (0.52 mV against 0.43 mV), because the model has taken C_R, C_S, C_FP and C_FN from the extracted core since finding N7, and the patch changed only the schematic. Fix: the patch draws a dummy in the layout where the fourth unit of C_R belongs, and so by the mirror where the fourth of C_S belongs, and the fault is built with `make layout`. The model then read 1568 fF for both and a gain error of -86.7 mV.

## Model

**Model rows read the AZ output.** The first model runs gave the right output on some rows and the OTA's offset on others. The testbench and the model both acted on the fall of smp, and Icarus ran them in either order, so on some rows the testbench read the output before the model had taken its sample. Fix: the testbench reads the outputs 1 ps after smp falls.

**Slew rate read from the edge's feedthrough.** The OTA's block run first took the steepest slope of its output after a 350 mV input step and read 1.8 V/us at 85 C, where the slowest part of the step ran near 0.06 V/us. The input step couples through the capacitors onto the output within nanoseconds, and the output's quick recovery from that kick was the steepest slope. Fix: the slew rate is the mean slope between 20 and 60 percent of the step, on the rising and falling edge, and the slower of the two is used.
