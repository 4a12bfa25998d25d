# OTA phase margin at low bias current

## Failure

With 5 uA in the second stage and a 26 kohm nulling resistor (rppd, 100 um long), case a reached only 62.7 deg at tt with 0.6 uA of bias, and 66.5 deg at 1 uA (the OTA testbench benches/ota.sp at tt). The fast corner is worse because 1/gm of the second stage rises with temperature while rppd stays flat.

## Cause

The non-dominant pole at gm2/CL sits only about three times above the loop's unity-gain frequency with 6 pF of load, and the zero left by 26 kohm was close to cancellation rather than adding phase.

## Fix

The second stage now carries 6 uA (six copies of the load device and of the sink), and the resistor is 150 um long, about 39 kohm against 1/gm2 of 23 kohm. The zero moves into the left half-plane near 1.2 MHz. The lowest phase margin over the three loads, the three corners and 0.6 to 1.6 uA of bias is now 70.3 deg (case a, ff_hot, 0.6 uA). A longer resistor adds margin but also lifts the loop's unity-gain frequency at 1.6 uA and ss_cold, which is already 421 kHz at 150 um and reaches 479 kHz at 175 um, so we stopped at 150 um.

| Resistor length | Second stage | Lowest phase margin (ff_hot, 0.6 uA) | Case a UGF at ss_cold, 1.6 uA |
|---|---|---|---|
| 150 um | 5 uA | 64.7 deg | 397 kHz |
| 200 um | 5 uA | 70.5 deg | 508 kHz |
| 150 um | 6 uA | 70.3 deg | 421 kHz |
| 175 um | 6 uA | 73.2 deg | 479 kHz |
