# SNR of the column model

The real-number model of the column (`model/sawcol_model.sv`) was run in slow mode with a 137 Hz sine on the pixel's swing, 2500 rows a second, 2500 rows for each swing. The sine runs around 175 mV of swing, and the swing in the table is its peak-to-peak value. Each record holds exactly 137 cycles, so the SNR is read from a coherent DFT: the signal is the power in the sine's bin and the noise is every other bin but DC. The model's noise comes from the noise estimate of the transistors in slow mode, so these figures are estimates too, and they gate nothing.

`make snr` wrote this page and `doc/snr.png` at commit 4f6863d. It took the model's parameters from the model bench run in `build/signoff/snr/spec/model/tt_27C_1v80`.

| Swing (mV) | SNR (dB) |
|---|---|
| 1 | 0.1 |
| 2 | 6.1 |
| 5 | 14.0 |
| 10 | 20.1 |
| 20 | 26.1 |
| 50 | 34.0 |
| 100 | 40.0 |
| 200 | 46.1 |
| 350 | 50.9 |

![SNR against swing](snr.png)
