# Whole-filter runs stopped during the supply ramp

## Failure

After the OTA's repair for sampled noise (doc/notes/ota-sampled-noise.md), the first clean-clone CI run with it lost two whole-filter runs at tt: the power bench stopped at 1.48 us and the trim bench's first mismatch sample at 1.47 us, both with "timestep too small ... trouble with node agnd". The response, distortion, trim-step and model benches ran to their ends at every corner in the same run. The power deck stopped at the same moment on every rerun.

## Cause

At 1.5 us the supply has reached 0.49 V of its 10 us ramp and every device is in weak inversion. The last accepted step was 0.52 us and the next one tried about 1 us. Newton did not converge from there at any smaller step, which is the pattern of the solver's runaway into a NaN of the kit's PSP model (doc/notes/filter-transient-nan.md). Any small change of the circuit or of the run moved the trajectory and let the deck pass: a 1 us maximum step, the trapezoidal method, an rshunt of 1 Tohm, or the OTA's bias filter left out of one device. A 5 us maximum step, a 1 fS gmin and the bias filter's resistor in two halves did not.

## Fix

The supply ramp in benches/include/filter_bench.inc has a breakpoint every 0.5 us, so no step during the ramp is longer than 0.5 us. The power deck then ran to its end at tt (0.1008 mW, signoff sim of the power bench). The cost is a few dozen time points in the first 10 us of each run.
