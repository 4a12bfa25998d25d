# Clock generator's operating point reached only by fallbacks

## Failure

The clocks testbench's operating point did not converge by Newton from zero. At ss_cold ngspice needed gmin stepping; at ff_hot dynamic gmin stepping, true gmin stepping and source stepping all failed and only the transient fallback ("Transient op started") found it. The figures were right (start_error_v within 10 uV of the rails), but the operating point rested on the last fallback the solver has.

## Cause

With the clock low at the operating point the generator has one DC state: the phase-2 NOR sees two low inputs and drives phase 2 high, and the phase-1 NOR is held low by the inverted clock. The NOR pair is not a free latch at DC, so the earlier reading (two stable states) was wrong. What was left for Newton, by reading the netlist and not by a separate experiment, is the length of the path: from an all-zero start each NOR feeds six inverting stages of its own phase and, through the other NOR, the other phase's six, so every step of gmin or source stepping has to carry the guess through a dozen high-gain stages at once.

## Fix

benches/clocks.sp gives ngspice that one state as a .nodeset on every node of both chains (phase 1 low, phase 2 high). Newton then converges directly at all three corners with no stepping and no fallback in the log (signoff sim of the clocks bench at tt, ss_cold and ff_hot), and gap, lead and start_error_v are unchanged: 225.4, 226.6 and 217 ns of gap. The generator itself is unchanged. The planted clock-gap fault keeps every node the .nodeset names.
