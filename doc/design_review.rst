Design review
=============

The plan was read by reviewers who had only the requirements and the plan,
and again later for a second set of cases. The change that shortened the
slow sampling window was read the same way, by a reviewer who had no part in
it (W1 to W4). The drawn core, the model and the sequencer's flow were
read once more after the clean-clone run of commit e2bc113, with the noise
diagnosed on the held decks and the OTA run over 30 mismatch samples (N1 to
N8). Each finding below gives the case
that failed, how serious it is, the fix that the design now carries, and the
bench, test or run of this project that shows it. Bench names are those of
``signoff/sawcol.toml``, and the rows over mismatch of the start-up and modes
benches stand in ``mismatch/mismatch.toml``, outside CI.

Every fix below is built. What is still open is listed in
``signoff/pending``: the noise row and the model's noise (N1, N4 and the
noise budget of issue 12), the slow current over mismatch (N5), the model's
agreement with the extracted column, and the recovery from an overexposed
slow row at ss, 85 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A standard transmission gate passing 0.7 to 1.1 V at ss, -10 C,
       1.62 V has both devices below threshold (30 kOhm to 1 MOhm), which
       puts a pole inside the AZ loop and opens the Y feedback at the top
       of the swing.
     - Serious
     - ``sawcol_tgate_mid`` uses nfet_01v8_lvt and pfet_01v8_lvt, sized for
       8 kOhm or less at that corner, and its resistance sits in both loops.
     - ``switch`` (row ``switch``, ron_mid_kohm at every corner);
       ``loop`` and ``settle`` at ss_m10C_1v62.
   * - D2
     - The noise budget left out the loop's noise gain of 2 in Y and the
       samples held when R, S and AZ open; with Cc of 1 pF the total was
       231 to 320 uV.
     - Serious
     - Cc of 2 pF per side, 2 uA tail, folding sources and sinks at
       0.25 V of overdrive or more.
     - ``noise`` at 85 C in both modes, every corner, with each term
       printed.
   * - D3
     - cmc, the Y-state inputs and the shorted left plates have no DC path,
       so a plain operating point rails the outputs and gives a false
       margin or noise figure.
     - Serious
     - The loop and noise benches run the transient into the state under
       test, hold each floating node at its transient value through a
       bench-only path that is open at the loop's frequencies, and stop
       when the operating point differs by more than 2 mV. The co-simulated
       sequencer cannot run a second analysis, so the held part is a second
       ngspice pass driven by ``benches/smallsignal.tcl``.
     - ``loop`` and ``noise``; the cases ``op-miss``, ``window-ringing`` and
       ``log-reused`` of ``tests/smallsignal.test``, and ``opcheck-limit``
       of ``tests/measure.test``.
   * - D4
     - A speed change reached the bias at once but the timing only at the
       next row, and a 200 ns glitch during Y collapsed every current.
     - Serious
     - The sequencer's registered ``spd`` changes only at tick 0 and
       drives the bias through a kit buffer.
     - ``modes`` (row ``modes``); ``seq_bench``.
   * - D5
     - The CMFB was frozen in reset and refreshed once a row, so the common
       mode was 75 to 190 mV off at the third Y, and could latch with both
       outputs at ground.
     - Serious
     - C1 and C2 alternate several times a row outside ticks 19 to 66 and
       during reset, reset is held 20 us, and figures are read only after
       a spare row.
     - ``startup`` at every corner, from discharged capacitors and from
       outputs held at 0 V.
   * - D6
     - With pfet_01v8 the class-AB PMOS gate falls below the NMOS gate at
       ss, -10 C, 1.62 V, and the floating source's diode stack does not
       fit.
     - Serious
     - Output PMOS, floating PMOS and its stack are pfet_01v8_lvt with L of
       0.35 to 0.5 um.
     - Row ``ota_saturation`` (``ota_op``, sat_margin_mv) at every corner
       in both modes; ``loop``, ``settle``
       and ``column`` there.
   * - D7
     - A 2 uA sink leaves a 350 mV row near 30 mV on the column when cold,
       with the sink in triode.
     - Serious
     - 1 uA sink in weak inversion and a wide SEL device.
     - ``column`` and ``inl`` print col_min_v at ss_m10C_1v62.
   * - D8
     - An analog 4 MHz clock makes every edge a breakpoint, and the slow
       INL run would take 15 to 35 minutes a corner.
     - Serious
     - The sequencer runs in d_cosim on a digital clock, so only the phases
       are analog events. Each clock edge still costs the analog solver a
       time point, so a slow row costs about as much per microsecond as a
       fast one, and the estimate stays low by that much.
     - CPU time of each bench, listed in the README.
   * - D9
     - The supply table left out the sequencer (about 2.8 uA at 4 MHz).
     - Serious
     - The sequencer is shared by the array and runs from the digital
       supply, so ``idd`` counts the column alone. The clock gating of
       L5 leaves only the prescaler, the two gates' latches and the free
       clock's tree at 4 MHz in slow mode.
     - ``idd`` for the column's own supply; the sequencer's own current
       from ``make seq-current`` (see L5), given apart in the README and
       the datasheet.
   * - m1
     - Reset entered during Y dropped Y and raised AZ on one edge.
     - Minor
     - Synchronous reset, AZ one tick after Y falls.
     - ``seq_bench``; ``modes`` (reset during Y).
   * - m2
     - The first row after reset ran before ``fast`` had passed its
       synchroniser.
     - Minor
     - The row counter waits two clocks after reset.
     - ``seq_bench``.
   * - m3
     - A passive CMFB acting on the first stage can close a positive loop,
       because the class-AB stage inverts.
     - Minor
     - cmc closes a negative loop through both stages.
     - ``loop`` (pm_cm_deg); ``ota_ac``.
   * - m4
     - Slewing takes 0.35 us for 175 mV, not 0.2 us.
     - Minor
     - The settling budget uses (I_tail / 2) / Cc.
     - ``settle``.
   * - m5
     - Folding sources equal to the tail starve a cascode branch while
       slewing.
     - Minor
     - Folding sources carry 1.2 times the tail.
     - ``settle``.
   * - m6
     - Junction leakage at 85 C is about 70 fA per switch, not a few fA.
     - Minor
     - None needed; the droop is about 10 uV over a slow row.
     - ``inl`` at ss_85C_1v62 and ff_85C_1v98.
   * - m7
     - The capacitors are 0.89 pF at ff with cap low, so kT/C is 75 uV.
     - Minor
     - The noise bench takes the capacitance at its own corner.
     - ``noise``.
   * - m8
     - Slow mode was claimed to improve the ratio of the poles; with both
       stages in weak inversion it stays about the same.
     - Minor
     - Stability is shown in both modes.
     - ``loop`` in both modes.
   * - R1
     - C2 refreshed the CMFB between the R and S samples, so the two held
       common modes differed by about 280 uV of kT/C noise, which the
       noise bench did not count.
     - Serious
     - C1 and C2 stay low from tick 19 to 66, so both samples see the same
       held common mode, and the noise bench adds the OTA's common-mode
       noise at the sampling instants.
     - ``seq_bench`` (C1 and C2 against ticks 19 to 66); row ``cmfb_hold``
       (refresh pulses between the R and S samples, from ``column``);
       ``noise`` (term ``column_samples``, the column and input difference
       weighted by the 5.5 us between the samples).
   * - R2
     - The ADC sampled on the edge of Y that opens the feedback switches,
       so their charge injection (about 2 mV) could reach the held sample.
     - Serious
     - The sequencer's ``smp`` output falls at the start of tick 65, one
       tick before Y, and the column, settle and INL figures are read at
       that edge.
     - ``seq_bench`` (smp against Y); row ``adc_sample_lead`` (smp's lead
       on Y, from ``column``); ``column``, ``settle``, ``inl`` and
       ``modes`` read their figures at smp's fall.
   * - L1
     - Noise was 973 to 1383 uV against 300 uV. The column-sample term
       was the OTA's output common mode, set by the bias mirrors' noise
       through a common-mode control device with little transconductance,
       and the slow-mode Y terms were integrated from 1 Hz with no weight
       for the AZ storage.
     - Serious
     - A contribution table by device for every term; each term weighted
       by the instants at which it is stored and read; a common-mode pair
       in place of the replica control device; a longer class-AB output
       stage. The row is still missed after three attempts, which are
       recorded with their figures and devices: 610 to 754 uV on the
       schematic and 581 to 700 uV on the extracted core.
     - Row ``noise`` (bench ``noise``, both modes at 85 C, every corner,
       with each term and its six largest devices printed); the weight
       cases ``noise-cds-white``, ``noise-cds-slow``, ``hold-white``,
       ``hold-low`` and ``hold-segment`` of ``tests/smallsignal.test``; the
       contribution tables of the noise estimate's user guide. Pending item
       ``sawcol:spec:noise``.
   * - L2
     - The INL sweep ran from 308 to 849 mV at 85 C and the settle swing
       was 240 to 375 mV, because the kit's junction used as the
       photodiode leaked 2 pA at ff, 85 C, the floating diffusion drooped
       0.3 mV/us, and each bench drove one photocurrent at every corner.
     - Serious
     - The photodiode is an area junction of the kit with a stated dark
       current, TG and RST share one floating diffusion, and each bench
       sets its light from calibration rows at its own corner and stops
       with an error when a swing leaves its range. In slow mode the
       sequencer runs the ticks from the fall of R to the fall of S at one
       and two clocks, so the diffusion leaks for 8.5 us rather than
       110 us between the samples, and the column sink takes 0.3 uA there.
     - Rows ``settle_swing_low``, ``settle_swing_high`` (bench
       ``settle``), ``inl_swing_low`` and ``inl_swing_high`` (bench
       ``inl``, which also prints the dark level of a slow row,
       ``dark_mv``, at every corner including both at 85 C); the cases
       ``post_settle_*`` and ``post_inl_*`` of ``tests/measure.test``.
   * - L3
     - The output common mode was 135 to 195 mV off vcm for one or two
       rows after each speed change, because cmref, the CMFB's reference
       and the NMOS cascode bias, fell 330 mV from fast to slow.
     - Serious
     - The common-mode control is an lvt pair balancing cmc against
       cmref, which the core ties to vcm, and the cascode bias is the
       OTA's own node.
     - Row ``modes_cm`` (bench ``modes``, the common-mode error of the
       first sampled row after each speed change, glitch and reset, at
       most 30 mV).
   * - L4
     - Start-up ran in fast mode only, and slow mode gives about one C2
       refresh in 20 us of reset.
     - Serious
     - The startup bench runs both modes and prints the worse.
     - Rows ``startup`` and ``startup_modes`` (bench ``startup``,
       ``at = {fast = [0, 1]}``).
   * - L5
     - The sequencer clocks all 28 flip-flops at 4 MHz in both modes.
     - Serious
     - Every register but the nine-bit prescaler is clocked through one of
       two sky130_fd_sc_hd__dlclkp_1 cells, opened by the tick enable, by
       reset and by the states after it. The synchroniser's gate also
       passes the two clocks ahead of each tick. Both gates are in the
       flow's routed netlist. The flow builds the clock tree from clkbuf_1
       and clkbuf_2 cells; the stock tree of clkbuf_16 cells took most of
       the slow-mode current.
     - ``seq_bench`` (a slow row takes 1600 clocks, 80 through the tick
       gate and 208 through the synchroniser's); ``seq_reset``;
       ``seq_flow`` (clock_gates, rows ``seq_setup``, ``seq_hold`` and
       ``seq_route``); ``make seq-current``, a gate-level run of the
       routed netlist in both modes with Gear integration: 3.61 uA over
       a fast row and 1.67 uA over a slow row, against an estimate
       of 0.6 uA in slow mode.
   * - L6
     - An overexposed slow row drove the photodiode and the floating
       diffusion below ground, and ngspice stopped with a time step too
       small.
     - Serious
     - The photocurrent falls away as the photodiode nears ground, the
       photodiode is an area junction (the kit's sidewall charge breaks
       in forward bias and stalled the run), and a bench holds a row lit
       at ten times full scale, from a second pixel on the column, among
       normal rows in both modes.
     - Rows ``overexposure_recovery`` (first normal row after the
       overexposed one, at most 2 mV) and ``overexposure_cm`` (common
       mode of the overexposed row), bench ``overexposure``, both modes,
       every corner.
   * - L7
     - The PMOS cascodes had 76 mV across them at ff, 85 C in slow mode,
       14 mV over saturation, and the bias mirrors used m=4 and m=9,
       which share one mismatch draw.
     - Minor
     - A longer class-AB output stage (L 0.8) raises the output PMOS's
       source-gate voltage in slow mode, and every mirror whose current
       spread matters is made of repeated instances.
     - Row ``ota_saturation`` (bench ``ota_op``, both modes, every
       corner); the netlists of ``xschem/`` carry no multiplier above 1.
   * - L8
     - At ff, 85 C and 1.62 V the OTA's gain fell to 69.0 dB and the
       modes bench read 2.17 mV.
     - Serious
     - The longer class-AB output stage and MCN of W 0.55, which leave
       MNC and MNS their room under bp. The crossings now give 71.3 dB and
       0.52 mV there.
     - Rows ``ota_gain_low_supply`` and ``modes_low_supply`` at
       ff_85C_1v98 with ``at = {vdd = 1.62}``; the crossings' record in
       ``doc/crossings.md`` (``make crossings``).
   * - W1
     - With the samples 8.5 us apart in slow mode, the column term of the
       noise estimate at ss, 85 C rose from 413 to 463 uV and the total
       from 673 to 705 uV, because the difference weight now peaks near
       59 kHz, where the column's noise is larger.
     - Minor
     - None in the circuit. The noise row already misses, and its pending
       reason carries the figures of the latest clean-clone run.
     - ``noise`` in slow mode at every corner, and the pending item
       ``sawcol:spec:noise``.
   * - W2
     - The prescaler grew from 5 to 9 bits to count the held tick 9
       (426 clocks), about 0.4 uA more at 4 MHz by the Liberty energies,
       and the slow column current rose from 2.54 to 2.75 uA with the
       slow sink branch.
     - Minor
     - The sequencer's current is given apart from the column's.
     - Row ``idd_slow`` for the column; ``make seq-current`` for the
       sequencer (see L5).
   * - W3
     - The self-checking bench never asserted reset inside the short
       slow ticks or the held tick 9. A sweep of reset at every clock
       across ticks 9 to 43 of a slow row found no fault.
     - Minor
     - When the reset test joined the slow window, 200 power-ups from
       random register levels found two faults (``doc/failures.md``, "A
       nine-bit prescaler broke reset from random levels"). The prescaler
       now steps at or past the tick's last count, and every slow tick
       outside RUN takes 20 clocks.
     - ``seq_reset``, with reset asserted in tick 9, in the one-clock
       gaps after R and before S, in TG, and in the second and the last
       clock of S of a slow row, beside the cases in R, S, Y, AZ and
       between rows at both speeds.
   * - W4
     - The failure note read the column's slope at the end of a bright S
       as the line still settling. Most of it is the floating diffusion,
       which keeps falling as the bench photodiode's last charge crosses
       the closed TG, in fast mode too.
     - Minor
     - The note was corrected. INL is judged against the column line, so
       no row sees the tail.
     - The failure note on dark slow rows.
   * - N1
     - Cc from the folding node to the output passed the noise current of
       MNS, MPC and MNC to the output through a flat 1/gm_pc (47 kOhm fast,
       about 420 kOhm slow) up to the inner loop's crossover, about 26 MHz
       of noise bandwidth where settling needs 0.3 MHz.
     - Serious
     - Miller capacitors from both class-AB gates (CMA, 18 by 18 um, from
       ap; CMB, 38 by 38 um, from bp) to each output through a nulling
       resistor RZ (res_high_po_0p69, L 25). The noise bandwidth of a
       current injected at MNS1 fell from 31.9 to 2.03 MHz in fast mode in
       the AZ state, at or below the input pair's in every state and mode.
     - ``noise`` at 85 C in both modes, every corner; bench
       ``ota_transfer`` and its table in ``doc/noise.md``; rows
       ``pm_diff`` and ``pm_cm`` (bench ``loop``) with their mismatch rows.
   * - N2
     - The floating source's PMOS half carried 52 nA against 1.44 uA in its
       NMOS half, so the NMOS output device was barely driven.
     - Serious
     - Both halves biased alike (2% apart in fast mode at tt, 40% in slow
       mode), with the replicas drawn as unit fingers of the output devices.
     - Row ``class_ab`` (bench ``class_ab``, both modes, every corner),
       which also prints the current of the device that lets go.
   * - N3
     - MNS1 and MNS2 ran with 0.39 V across 0.41 V of overdrive, where
       their noise doubles.
     - Minor
     - MNS at 1 uA, W 2, L 12 in two fingers, with 66 to 87 mV of
       saturation margin at the nominal corners.
     - Row ``ota_saturation`` (bench ``ota_op``, both modes, every corner,
       MNS1 and MNS2 among the devices it checks) and
       ``ota_saturation_mismatch``.
   * - N4
     - The reference diode's noise reached the column line through the
       sink, 266 to 274 uV of the fast column term.
     - Serious
     - The sink's gate is held on 1 pF through a switch that follows iref
       during RS, Y and the CMFB's C2 pulses outside R, and is open from
       the fall of RS to the rise of Y. MREF now gives 27 to 32 uV of the
       fast column term with the earlier OTA.
     - ``noise`` (column term); rows ``modes`` and ``modes_cm`` after speed
       changes; ``hold_droop_uv`` printed by ``inl`` in slow mode.
   * - N5
     - Only the offset row ran over mismatch. With 30 samples the OTA's
       slow current spread by a sigma of 0.265 uA, its saturation margin
       fell to -22 mV, its gain to 67.3 dB at ff, 85 C, 1.62 V, and the
       output common mode spread so the 30 mV rows failed.
     - Serious
     - Replicas as unit fingers of the output devices, a common-mode pair
       MCX/MCY of W 8, L 2 whose second device drains into its own diode
       MPDY, the ibp unit at L 12, and 48 mV or more of margin over 30
       samples. On the extracted core the output common mode sat 15 mV
       further from vcm until the CMFB's refresh plates were shielded from
       the phase lines; over 30 samples at ss, -10 C the three common-mode
       rows then read at most 26.3, 22.5 and 27.3 mV against 30 mV.
       ``idd_slow_mismatch`` still misses for 2 of 30 samples on the
       extracted core (clean-clone CI of bc28487) and is listed as
       pending.
     - Rows with ``samples = 30`` at their worst corners:
       ``ota_saturation_mismatch``, ``ota_gain_mismatch``,
       ``pm_diff_mismatch``, ``idd_fast_mismatch``,
       ``idd_slow_mismatch`` and ``overexposure_cm_mismatch`` in CI, and
       ``startup_mismatch`` and ``modes_cm_mismatch`` outside CI for its
       CPU budget (``mismatch/mismatch.toml``, ``make mismatch``). The
       common-mode margin ran 30 samples once (66.1 to 68.6 degrees
       against 55) and left CI, because it cannot fail; the ``pm_cm`` row
       holds it at every corner.
   * - N6
     - The two halves of the core were not routed alike. The extraction
       coupled outp to vcm by 24.1 fF and outn by 0.5 fF, and col to outn
       by 17.4 fF and outp by 0.6 fF. The class-AB replicas sat rows away
       from the output devices, and MPS1 and MPS2 at opposite ends of
       their row.
     - Serious
     - The core is redrawn with every row mirrored about one vertical
       axis, each pair of mirror nets on one shared track, shared nets with
       a spine in each half, the replicas on the axis between the output
       devices they copy, and the folding sources interdigitated. The
       README's layout section says which units neighbour which.
     - Row ``coupling_pn`` (bench ``coupling`` on the extracted core);
       ``signoff/sawcol_core.toml`` (DRC, LVS, the settle row on the
       extraction, the fault ``cap_unit_swapped``).
   * - N7
     - The model read C_R, C_S, C_FP and C_FN from the schematic network
       while it was compared with the extracted column, which alone used
       0.43 mV of agree_mv's 1 mV.
     - Minor
     - The model's capacitor run instantiates the whole core, with the OTA
       switched off and its inputs held by sources, so its capacitances
       come from the extraction whenever the bench lists the drawn core.
     - Rows ``model`` (agree_mv) and ``model_gain`` (bench ``model``).
   * - N8
     - The README gave the column bench's fast rows as about 0, 175 and
       350 mV; at ss, -10 C the column fell to 69 mV, below the level the
       bias schematic named for the sink's saturation; the settle row said
       little; "no unit of C_R beside one of C_S" held along rows only;
       the OTA's rows did not say that an ideal source closes their common
       mode; ``make column`` rewrote a committed picture; the SNR page was
       made with uncommitted changes; ``scripts/`` mixed four views.
     - Minor
     - The README gives the rows as about 24, 200 and 425 mV. The bench
       ``sink`` prints the column level below which the sink carries less
       than 98% of its current (sink_knee_fast_mv, sink_knee_slow_mv), and
       the datasheet states the column's lowest level beside it. The
       settle bench prints settle_time_us and settle_time_100k_us. The
       layout text names each unit's neighbours in every direction. The
       OTA rows' descriptions say the common mode is closed by an ideal
       source. ``make column`` writes under ``build/``. The SNR page is
       made from a committed tree. The scripts sit beside the view they
       serve (``benches/``, ``flow/``, ``tb/``, ``model/``,
       ``doc/scripts/``).
     - Benches ``settle`` and ``sink`` at every corner, the settling
       time's cases in ``tests/measure.test``, the README and the
       datasheet.
