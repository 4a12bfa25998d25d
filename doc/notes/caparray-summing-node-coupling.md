# Capacitor array: summing nodes coupled to switched bottom plates

## Failure

The extracted array coupled each summing node to switched bottom plates by up to 7.2 fF, where the plan allows 2 fF.

| Summing node | Largest couplings (fF) |
|---|---|
| sum1 | bin 5.15, b12 4.18, bd1 4.08 |
| sum2 | b21 6.75, b23 4.53 |
| sum3 | b32 7.16, bd3 3.88 |

The t tracks coupled 11.1 fF to v1 (t1), 17.5 fF to v2 (t2) and 11.1 fF to out (t3), 0.3 to 0.35% of each Ck. In the transfer phase t sits on the summing node, so that coupling joins Ck. The ratio row read Ck from the summing node alone and missed it, and printed +0.11 to +0.15%.

The testbench as it now stands, run on that layout at tt, reads the ratios at -0.024 to +0.052%. Its reading counts each summing node's coupling to the branch's own plate with the branch, and that part offset the t coupling on Ck. The coupling onto the summing node is no capacitor of the counts, so it now has a row of its own.

## Cause

A column mixed units of both top-plate nets. Its summing-node track ran from the lowest summing-node unit up to the strap, and its t track from the strap up to the highest t unit, so each crossed every unit between, at about 0.33 fF a crossing. Over a branch unit the summing-node track coupled to a switched plate, and over a Ck unit the t track coupled to the integrator's output.

## Fix

- Every column now holds units of one top-plate net, so no track crosses a plate of the other net. The columns of the two nets alternate, and each capacitor's units stay in mirrored pairs about the grid's centre. Integrators 2 and 3 went to 10 rows (9 and 7 columns) so that the summing-node units fill whole columns with few spares.
- With one top-plate net in a column, the t track moved to the middle of the unit, where the summing-node track already ran, so every active unit sees the same track.
- The array testbench reads each capacitor into the summing node and t together, as in the transfer phase, and reads the coupling from every switched bottom plate onto each summing node alone. The row sum_coupling holds the worst to 2 fF.

After the fix the worst coupling is 0.20 fF (sum2 to b21), t couples at most 0.36 fF to an integrator output, and the ratios lie within -0.006 to +0.041% at the three corners.
