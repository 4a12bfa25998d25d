# Extracted OTA and the sparse solver

With the drawn OTA and transmission gate extracted into the whole-filter benches, the tt response ran 5.1 times longer than on the schematics (1,963 s against 388 s of CPU, both with ngspice's default sparse solver). The figures were the same within 0.01 dB.

## Cause

Cuts of the response deck to its first 1 ms, run side by side on the same machine, took the same number of time points (4,377 and 4,371 accepted) and Newton iterations (21,719 and 21,585) with and without the extracted OTA. Only the matrix work grew:

| Deck, 1 ms | CPU time | Matrix load | Matrix factor |
|---|---|---|---|
| schematic OTA and switches, default solver | 42.2 s | 34.1 s | 4.8 s |
| extracted OTA and switches, default solver | 157.2 s | 49.5 s | 97.2 s |
| schematic OTA and switches, KLU | 30.2 s | 25.5 s | 2.5 s |
| extracted OTA and switches, KLU | 44.5 s | 36.4 s | not recorded |

Each extracted OTA brings 305 coupling capacitors among its nets, so most of its nodes couple to each other. The default solver's ordering then fills the factors, and factoring took 20 times longer. The load time grew by half, because Magic gives one device a finger: each OTA has 35 MOS in place of 11.

Two layout changes were tried on a copy of the extracted netlist and did not help. One rhigh device in place of the 30 segments of the bias-filter resistor gave 121.6 s against 117.5 s for the 3 ms cut, and dropping the four shorted dummies gave 118.1 s.

## Fix

Every whole-filter deck now uses KLU (benches/include/filter_bench.inc). The .noise decks of the model bench keep the default solver, because KLU breaks .noise.

| tt response | CPU time | gain_1k_err_db | atten_2k5_db | atten_3k5_db | atten_4k5_db |
|---|---|---|---|---|---|
| schematic OTA and switches, default solver | 388 s | 0.0257 | 31.651 | 38.007 | 33.851 |
| extracted switches only, default solver | 388 s | 0.0256 | 31.650 | 38.006 | 33.850 |
| extracted OTA and switches, default solver | 1,963 s | 0.0258 | 31.642 | 38.001 | 33.846 |
| extracted OTA and switches, KLU | 593 s | 0.0257 | 31.643 | 38.000 | 33.847 |
| extracted OTA and switches, KLU, no cshunt | 632 s | 0.0238 | 31.682 | 37.989 | 33.844 |

These runs were `signoff sim signoff/filter.toml response --corner tt` on commit 16f5bec and its successors before KLU landed, with five to seven runs sharing the 8 cores, so their CPU times compare only roughly. Cuts to the first 3 ms ran side by side: 81.0 s on the schematics with the default solver, 72.6 s with KLU, and 117.5 s on the extracted OTA and switches with KLU. One simulated ms of a whole-filter run therefore costs about 45% more than before the OTA was drawn.

cshunt stays at 10 fF as a numerical aid, because the clock generator, level shifter, bias and trim cell are still schematics with no capacitance on their nodes, and on the first cut a run without it stopped at 0.85 ms. Removing it moved the tt response by at most 0.04 dB (atten_2k5_db) and 0.002 dB on the gain at 1 kHz.

The extra 45% does not fit the 160 core-minutes of CI, so the second cutoff's response, the trim steps, the clock path on standard cells and the damping fault run under `make longruns`.

## KLU below 0 C

KLU is not exact everywhere. At -40 C its solution of the whole filter carries about 50 pA through each OTA's 10 Mohm bias filter, and in two of three mismatch samples the trimmed offset moved by 3 mV (doc/notes/drift-cold-step.md). At 27 C the two solvers agree within 0.005 mV. The drift testbench therefore takes the default solver at -40 C. The sign-off's whole-filter rows at ss_cold still take KLU, and their gains, attenuations and distortion were not compared with the default solver at -40 C, because those runs did not finish within signoff's 40 minutes.

## Operating points

The extracted OTAs also made the stability bench's operating point at tt fail in phase 2, through dynamic and true gmin stepping and source stepping, into ngspice's transient fallback, which then stopped. 1000 Newton iterations a step alone solved phase 1 but not phase 2. With 1 pS from every node to ground as well (`.options itl1=1000 rshunt=1e12`) both phases converge by gmin stepping at every corner and crossing, and no phase margin moved by more than 0.1 deg.
