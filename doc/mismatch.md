# Rows over mismatch outside CI

Two of the project's rows over mismatch run outside CI: `startup_mismatch` (the start-up bench) and `modes_cm_mismatch` (the modes bench). Each takes 30 fixed-seed samples of a column bench on the extracted core at ss, -10 C and 1.62 V, where the nominal common-mode error is largest. A sample of the start-up bench, which simulates two columns from a 0 V supply through three slow rows, took 86 to 92 s of CPU, and one of the modes bench 65 to 66 s, each measured with two runs at once pinned to two cores. Together that is about 77 CPU minutes, which would take CI over its budget of 150 CPU minutes on a two-core machine. They are defined in `mismatch/mismatch.toml`, which includes `signoff/sawcol.toml` and adds the two rows, and they run with:

    make mismatch

which writes one log per bench in `build/mismatch/` and collects every printed row in `build/mismatch/rows.txt`. The target fails when a bench exits non-zero, which it does when a row misses, or when a row prints no figure.

The other rows over mismatch run in CI: the supply current in both modes, the OTA's saturation margin and gain, the differential loop's phase margin and the output common mode of an overexposed row. Their figures are in the sign-off table of the README.

## Results

Run on 2026-12-25 with `signoff sim signoff/sawcol.toml BENCH --corner ss_m10C_1v62 --samples 30 -j 3` on commit 71a7ee2, when the two rows still stood in `signoff/sawcol.toml`. The core, the benches and the rows are those of commit bc28487 and later, which moved them here unchanged.

| Row | Limit (mV) | Nominal (mV) | Least (mV) | Greatest (mV) | Worst sample | Status |
|---|---|---|---|---|---|---|
| startup_mismatch | at most 30 | 3.57 | 1.34 | 26.27 | 25 | met |
| modes_cm_mismatch | at most 30 | 3.60 | 2.82 | 22.49 | 25 | met |

The nominal figures are those of the same runs in slow mode for the start-up bench, and of the modes bench. Before the CMFB's refresh capacitor plates were shielded from the phase lines (see the failure notes), the same 30 samples read 4.12 to 43.93 mV (10 of 30 over 30 mV) and 4.80 to 40.33 mV (4 of 30 over), in the clean-clone .ci/run of commit 7042be5.
