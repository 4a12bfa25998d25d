# Model bench: island strays bounded from above, and femtofarad checks that passed at any value

## Failure

The model bench took each island's stray from its fixture's closed loop and failed only when the stray fell below -1% of the island's capacitance. With integrator 3's damping capacitor switched in the wrong phase (the damping-phase fault), fixture 3 reads a stray of about 6 pF, and the bench went on to a noise estimate built on it.

Two more problems were found while adding the upper bound.

- A bound of 1 pF on every stray would have stopped the bench at tt. The fixtures' second run with the whole-filter bench's cshunt read 1029 fF on integrator 1 in phase 1 and 1146 fF on integrator 3 in phase 1, because that option puts 10 fF on the inner node of every cap_cmim unit of the island.
- The tests compared strays, the unit's capacitance and the kT/C charge variances with pytest.approx and a relative tolerance only. Its default absolute tolerance of 1e-12 is larger than any of these figures (a stray is about 1e-13 F, a charge variance about 1e-31 C2), so those checks passed at any value.

## Fix

- island_strays fails when a stray lies outside 0 to 1 pF (STRAY_LIMIT). The small negative readings that the old check let through are no longer taken.
- For the shunt run the bench raises the upper bound of each island by cshunt times the island's units (shunt_allowance). The strays of the design itself get no allowance.
- Every comparison of such small figures in the model's tests now sets abs=0.

At tt (signoff sim of the model bench) the strays read 212 to 281 fF and the shunt strays 489 to 1146 fF, all inside their bounds. Its rows read: noise 128.66 uV, model agreement -0.0124 dB, ripple 0.3894 dB, error gain agreement 0.1436 dB.

## The bound as a row

The first clean-clone CI run with the bound (commit dbaaffa) failed the sign-off on its planted faults. With the damping-phase fault applied, the model bench stopped on integrator 3's stray at every corner, so model_agreement had no value, and the sign-off counts a row without a value as not caught. The bench now reads the strays without stopping, prints stray_excess_ff, the farads by which the worst stray of either run lies outside its bounds, and the project's row model_strays holds that figure at 0. A stray outside its bounds thus still fails the sign-off, and the fault fails model_agreement by its value as before. island_strays keeps its bounded read for every other caller.
