# KLU at -40 C and the trimmed offset

## Failure

`make drift` on commit 913d54c, with the OTA and the switches extracted, passed (SIGNOFF PASS), but samples 1 and 2 gave a trimmed offset of -2.43 and -2.80 mV at -40 C against 0.53 and 0.19 mV from 0 to 85 C. Sample 3 stayed within 0.05 mV over the whole range. Sample 2 was only 7% inside the limit of 3 mV.

## Cause

Sample 1 at -40 C was run again from the drift testbench's own deck and header (`.temp -40` in the header, the run's copy of the divider's library), with the OTAs' inner nodes saved. Between two clock edges every integrator output kept moving (v2 by 1.3 mV, about 160 pA into its summing node), where at 0 and 27 C it is flat within 0.04 mV. The decisive figure was the voltage across each OTA's 10 Mohm bias filter, which carries no current in the circuit:

| Rerun of sample 1 | ib3 - gate3 at 4.22 ms | Mean of out - agnd, 4 to 4.5 ms | out between edges |
|---|---|---|---|
| -40 C, KLU, as in the testbench | 0.520 mV | -2.785 mV | 0.71 mV |
| -40 C, KLU with pivrel 0.9 | 0.520 mV | -2.784 mV | |
| -40 C, KLU, switches as schematic | 0.520 mV | -2.843 mV | 0.65 mV |
| -40 C, KLU, OTA as schematic (one rhigh device) | 0.055 mV | not comparable | 0.68 mV |
| -40 C, default solver | 0.000 mV | +0.483 mV | 0.06 mV |
| 27 C, KLU | 0.000 mV | +0.497 mV | 0.04 mV |
| 27 C, default solver | 0.000 mV | +0.502 mV | 0.04 mV |

With KLU at -40 C about 50 pA flows through the bias filter of each OTA, and the filter settles to another offset. The error grows with the number of rhigh segments, but an OTA alone at -40 C gave the same answer with both solvers (within 0.01 uV across its filter), so it needs the whole circuit. A tighter pivot tolerance changed nothing. At 27 C the two solvers agree within 0.005 mV.

## Fix

The drift testbench takes the default solver for its -40 C rerun (`.options sparse` after the whole-filter include, commit 82b77fd), at about five times the cost of that one rerun. The three -40 C figures in doc/drift.md come from reruns by hand with the default solver, because `make drift` did not run again.

## Open

The sign-off's whole-filter benches take KLU at ss_cold (-40 C) as well, because the default solver would not fit CI (doc/notes/extracted-ota-solver.md). Their rows are gains, attenuations and a distortion, not DC levels, but no run has compared them with the default solver at -40 C: the response and THD at ss_cold with the default solver did not finish within signoff's 40 minutes. The trim rows are at 27 C, where the solvers agree.
