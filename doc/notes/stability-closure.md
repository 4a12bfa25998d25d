# Stability bench: DC closure and operating point

## Failure

With 1 Tohm across each integrating capacitor, as first planned, the operating point of the stability bench did not converge at tt: gmin and source stepping failed, and the printed OTA outputs sat at the rail. With all six fixtures (three OTAs, two phases) in one circuit the operating point also failed, although every fixture converged on its own.

## Cause

The solver puts 1 pS of gmin across every junction, so the summing node's junctions carry more current than the 1 Tohm path can return, and the OTA rails. Six copies of the same high-gain loop in one Newton solve diverged into the region where the transistor model returns NaN.

## Fix

- Each OTA is closed at DC by 1e9 H across its integrating capacitor. It carries no DC error from leakage and resonates with the capacitor near 3 Hz, so the AC sweep starts at 100 Hz, far above it and far below the loop's crossover.
- The three fixtures of one phase are solved together, and the two phases run one after the other in the same session (alterparam and reset).

The operating point of the second phase at ss_cold still does not converge, so the stability rows stand open there (signoff/pending).
