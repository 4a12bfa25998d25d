# Loop gain at low frequency in the OTA testbench

## Failure

The first phase margins from the double-injection bench read about 430 deg at tt, and the loop gain at 1 mHz came out near 1 dB instead of the 93 dB open-loop gain (the OTA testbench benches/ota.sp at tt).

## Cause

In the shunt-current run almost all of the injected current returns into the OTA output below about 10 Hz. The loop gain then rests on the small difference between the injected current and the returned one, which the solver does not resolve. The loop gain was 41 dB at 1 Hz and agreed with the series-voltage ratio within 0.01 dB from 100 Hz upwards. The unwrapped phase started from the wrong branch, so it was off by whole turns.

## Fix

The bench refers the phase to its value at 100 Hz, rounded to the nearest turn, and searches the 0 dB crossing only above 100 Hz. The open-loop gain is taken from separate copies of the OTA with a 1 GH and 1 F break, where the low-frequency precision is not an issue. As a cross-check, a plain L/C break of case a at tt gave 277.1 kHz and 81.9 deg against 276.7 kHz and 81.7 deg from the double injection.
