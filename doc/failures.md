# Design failures

Each entry is a failure met while building sawcol, with its cause and the fix now in the design or the benches.

## Pixel and bias

**Floating diffusion bootstrapped above vdd at the first reset.** In the column bench the floating diffusion started at 0 V, so the column rose under it at the first RS pulse and the source follower's gate capacitance pushed it to 2.2 V. The reset device cannot pull a node above vdd back down, and the first rows read a slow droop of 30 mV as signal. Fix: the bench starts the floating diffusion near its reset level with `.ic`, as previous frames would leave it.

**Photodiode driven into forward bias.** A photocurrent spread over the whole row discharged the small kit junction through zero, and ngspice stopped with a time step too small at the photodiode. Fix: the bench delivers each row's charge while TG is high, so it goes onto the floating diffusion through the open transfer gate.

**Dark rows read 30 mV.** The photodiode sat below the transfer gate's barrier and took charge from the floating diffusion at every transfer, a little more each row through the subthreshold gate. Fix: the bench starts the photodiode near the barrier. A dark row now reads about 10 mV at the typical corner, which is the pixel's own level and is measured on the column.

**Junction area off by 10^12.** The bench's diode was given area=4e-12, but the kit's models run with scale 1e-6, so the junction had no capacitance. Fix: areas and perimeters in square micrometres and micrometres.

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

## Sequencer and co-simulation

**d_cosim lost phase edges.** The Icarus co-simulation cannot go back in time. Whenever ngspice cut or rejected a step after Icarus had run, the run printed "time reversal" and R came out 2.75 us instead of 3.0. A maximum step of 20 ns only made it rarer. Fix: the d_cosim model's delay is 200 ns and every column deck runs with a maximum step of 200 ns, so each output is scheduled ahead of the analog time and no step is ever truncated. The phases are all late by the same 200 ns, which no figure sees.

**Kit buffer wired in the wrong order.** sky130_fd_sc_hd__buf_2 was wired as (A, X, ...) rather than A VGND VNB VPB VPWR X, which left its output at 0.49 V. Fix: the kit's port order.

**SystemVerilog keywords and casts.** Icarus rejected bench variables named `before` and `until`, and an enum in a ternary without a cast. Fix: other names, and if/else.
