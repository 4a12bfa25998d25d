# Stability bench: DC closure and operating point

## Bench

Each OTA sits in a fixture that holds its integrator as the lowpass wires it, with the switches held in one phase. A 1e9 H inductor across the integrating capacitor closes the OTA at DC, and the loop is broken at the inverting input by a second 1e9 H inductor, with 1 F bringing the test signal. The three fixtures of one phase are solved together, and the two phases run one after the other in the same session (alterparam and reset). agnd is vdd/2 behind 100 ohm, written as a current of vdd/200 A into 100 ohm to ground.

## Closure by 1 Tohm

With 1 Tohm across each integrating capacitor, as first planned, the operating point did not converge at tt. gmin and source stepping failed, and the printed OTA outputs sat at the rail. The solver puts 1 pS of gmin across every junction, so the summing node's junctions carry more current than the 1 Tohm path can return. The 1e9 H inductor carries no DC error from leakage and resonates with the integrating capacitor near 3 Hz, so the AC sweep starts at 100 Hz, far above it and far below the loop's crossover. A 1 Tohm closure still falls back at all three corners with the agnd feed described below.

## Transient fallback with the inductor closure

### Failure

With the inductor closure the operating point of phase 2 fell back to ngspice's transient operating point at tt. At ff_hot the fallback of phase 2 failed too, and at ss_cold it failed in both phases ("trouble with node xbias.gn"). At tt the fallback left every OTA output near the rail (3.28 V), because a 1e9 H inductor does not close the loop within the 10 us of the fallback transient.

### Cause

We ran the failing decks with dynamic gmin stepping alone and looked at the last Newton solve. Gmin stepping reached 1.02 pS of diagonal gmin at tt and could not remove the rest. In the last solve no node voltage failed its test. The only quantity that failed was the branch current of the agnd voltage source, which ngspice tests like every branch current against reltol of itself plus abstol (1 pA). That current is only the leakage into agnd, a few pA, and the last iterates of agnd alternated between two values 0.7 nV apart, that is 7 pA through 100 ohm. With one fixture alone the same cycle is 30 pV or less and the test passes, so putting the three loops on one agnd decided whether the operating point converged.

Other suspects were ruled out:

- No transistor terminal left ±20 V in the last twenty gmin steps. This was seen with a wrapper of the compiled transistor model that reports such terminals, as in the note on the whole-filter transient.
- The bias's hold node and several trim logic nodes float at DC, set by leakage alone. Tying them to ground through 1 Tohm did not help.
- One agnd source and 100 ohm for each fixture converged at tt and ss_cold but fell back at ff_hot. A shunt of 1 or 10 Tohm from every node (rshunt) converged at one or two of the three corners.

### Fix

agnd is fed in its Norton form, a current source into 100 ohm. The circuit is the same, but agnd is now a node voltage with the usual voltage test, and no 1 pA branch current has to settle. Both phases then converged by dynamic gmin stepping at all 27 combinations of the tt, ss and ff models, 3.0, 3.3 and 3.6 V and -40, 27 and 85 C.

The bench marks each phase in its log, and its post script prints op_true for each phase: 1 when the phase's operating points (the op and the AC analysis's own) all converged without the transient fallback, 0 otherwise. A log without both phases complete makes the script fail.

## Results

Phase margin is the worse of the two phases. The offset is the OTA output against agnd at the operating point, worst of the six.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm1_deg | 86.4 | 87.8 | 85.1 |
| pm2_deg | 83.1 | 85.7 | 80.7 |
| pm3_deg | 81.3 | 83.2 | 79.6 |
| op_offset_mv | -0.0049 | -0.0058 | -0.0044 |
| op_true, phases 1 and 2 | 1, 1 | 1, 1 | 1, 1 |
| Run time | 4 s | 6 s | 5 s |

With the Miller capacitor returned to vss the margins fall to 24, 45 and 28 deg at tt, 27, 48 and 30 deg at ss_cold and 20, 41 and 26 deg at ff_hot, each on a true operating point.
