# DC closure of the capacitive feedback in the OTA testbench

## Failure

With 1 Tohm across the feedback capacitor of cases b and c, the operating point at ss_cold failed gmin stepping and source stepping, and ngspice fell back to a transient operating point without an error. The supply current of the unity-feedback copy then read 15.3 uA instead of 8.7 uA. Even where the operating point converged, case b settled 0.66 mV away from agnd. This was seen in a sweep of the nulling resistor at ss_cold with this testbench, run directly in ngspice on the ss_cold models.

## Cause

A 1 pS path leaves the summing node almost floating. Gate leakage through 1 Tohm shifts its voltage, and the conductance matrix is close to singular for the stepping algorithms.

## Fix

A 1 GH inductor replaces the resistor. It is a short at DC and above 100 Hz it is more than 1000 times the impedance of the 5 pF feedback capacitor, so it does not disturb the loop gain where the figures are taken. The bench also prints `ota_op_error_mv`, the largest distance of any DUT output from its target, which reads 0.014 mV at every corner once the operating point is right.

The stability bench of the whole filter closes its summing nodes with the same inductor, and prints whether each phase's operating point converged without the transient fallback (see the note on the stability bench).
