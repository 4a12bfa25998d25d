# Distortion window: a start-up residue read as harmonics

## Failure

With the clock path in place, the crossings run on commit 62f7613 (`make crossings JOBS=6`) failed the THD bar of -90 dB at two crossings: -89.30 dB at ss MOS, 3.6 V, -40 C (ss_cold_high_vdd) and -89.51 dB at ss_cold_bcs, where the run on commit 2d59e11 gave -90.69 dB. `signoff sim signoff/filter.toml thd --corner ss_cold` gave -94.52 dB against -96.71 dB in the clean-clone CI run of 582f9a5.

## Cause

The power-up reset holds the divider's select undefined until the falling edge of clk at 300 us, so the filter's first clock edge comes at 350 us instead of 50 us. The distortion bench took its 100 samples from 4 ms on, so the filter had 300 us less to settle from power-up. Splitting the same runs' samples into 5 ms windows showed a decaying residue that the DFT spreads over every harmonic bin:

| Crossing | THD, window from 4 ms | from 6.5 ms | from 9 ms |
|---|---|---|---|
| ss_cold_bcs | -86.1 dB | -90.7 dB | -91.3 dB |
| ss_cold_high_vdd | -83.8 dB | -95.2 dB | -96.1 dB |
| ff_hot_wcs | -86.9 dB | -100.5 dB | -96.7 dB |

The later windows agree within a few dB, the first does not. The second harmonic at ss_cold_bcs (-92.2 dBc over the 10 ms window) stays in every window and is a true harmonic, as before.

## Fix

The distortion bench now runs 16 ms and takes its 10 ms window after 6 ms (THD_SETTLE in haiku_ladder/post.py). The whole-filter benches later moved the divider from Icarus to Verilator (doc/notes/divider-cosim.md), and the clock starts at 50 us again. The window stays at 6 ms, because the residue was there before the clock path too: the design before it gave -90.69 dB at ss_cold_bcs over the 4 ms window. The response bench keeps its 4 ms. Run at tt on commits 9296a7d and 3907cf2 side by side, its attenuations moved by at most 0.006 dB with the clock path, and its gain at 1 kHz by 0.0006 dB. The crossings and CI runs that the README names use the new window.
