# Drift reruns: the divider's state survives reset

## Failure

The first trial of the drift testbench ran the production trim at 27 C and then, in the same ngspice session, `reset`, `option temp=-40` and a new transient from power-up. The trim ran through, but the rerun at -40 C stopped at 6.229 us, during the supply ramp, with a time step too small at node agnd. The testbench exited non-zero, as it should.

## Cause

Short runs of the same deck (sample 1, tt) separated the causes:

| First run in the session | Then | Second run at -40 C |
|---|---|---|
| none | | ran through 50 us |
| 100 us at -40 C | a second `tran` without reset | stopped at 6.229 us |
| 100 us at 27 C | `reset` and `option temp=-40` | stopped at 6.229 us |
| 2 us at 27 C, no clock edge | `reset` and `option temp=-40` | ran through 50 us |
| 100 us at 27 C | `remcirc` and `source` of the same deck | stopped at 6.229 us |
| 100 us at 27 C | `remcirc` and `source` of the deck with a copy of the divider's library | ran through 50 us |

A first run that reaches a clock edge leaves its mark on every later circuit in the session, and only a fresh copy of build/cosim/clkdiv_cosim.so removes it. The Verilated divider keeps its registers in the library's globals. d_cosim loads the library again for a new circuit, but the dynamic loader returns the instance already in memory, so the divider does not start from the all-zero state that the deck assumes. In the affected runs the second time point is followed by steps of 10, 20 and 40 ps, where a fresh run takes 5, 10 and 20 ns. The trajectory through the ramp then differs a little, and at -40 C on this sample that was enough to stop the run. The 27 C rerun after `reset` went through, so the hazard is not tied to one temperature. The divider is held in reset for 430 us in any case, so a run that does go through settles to the same state long before its offset window.

Note that `reset` also drops every `alter`, and that `delete all` removes the saves along with the stops. The deck's `.temp` applies again with every new circuit, so an `option temp` given before `reset` is lost.

## Fix

Each rerun replaces the circuit with `remcirc` and `source`, from the trim's deck with the rerun's bit waves and its own copy of the divider's library in the run's folder. The temperature is set with `option temp` after the load, and the saves are given again. The mismatch is drawn again from the header's seed. A small deck with the kit's mismatch libraries gave the same operating point after `reset` and after `remcirc` and `source` (0.66966 V across a diode-connected sg13_hv_nmos), and another one with seed 2. The drift record compares the 27 C rerun with the trimmed offset of the production trim as a check on the whole filter.
