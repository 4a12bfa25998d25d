# Clock generator's operating point reached only by fallbacks

## Failure

The clocks testbench's operating point did not converge by Newton from zero. At ss_cold ngspice needed gmin stepping; at ff_hot dynamic gmin stepping, true gmin stepping and source stepping all failed and only the transient fallback ("Transient op started") found it. The figures were right (start_error_v within 10 uV of the rails), but the operating point rested on the last fallback the solver has.

## Cause

With the clock low at the operating point the generator has one DC state: the phase-2 NOR sees two low inputs and drives phase 2 high, and the phase-1 NOR is held low by the inverted clock. The NOR pair is not a free latch at DC, so the earlier reading (two stable states) was wrong. What was left for Newton, by reading the netlist and not by a separate experiment, is the length of the path: from an all-zero start each NOR feeds six inverting stages of its own phase and, through the other NOR, the other phase's six, so every step of gmin or source stepping has to carry the guess through a dozen high-gain stages at once.

## Fix

benches/clocks.sp gives ngspice that one state as a .nodeset on every node of both chains (phase 1 low, phase 2 high). Newton then converges directly at all three corners with no stepping and no fallback in the log (signoff sim of the clocks bench at tt, ss_cold and ff_hot), and gap, lead and start_error_v are unchanged: 225.4, 226.6 and 217 ns of gap. The generator itself is unchanged. The planted clock-gap fault keeps every node the .nodeset names.

## With the filter's load

When the testbench's 20 transmission gates per phase pair were replaced by the filter's own ladder cell and trim, the operating point fell back to the transient one again, at tt too. Without the trim, or without the ladder cell, Newton converged directly. agnd was a voltage source behind 100 ohm, whose branch current (the leakage of every switch on agnd) enters the convergence test. The stability testbench avoids this with a Norton form.

agnd is now that Norton form, a current source of vdd/2 over 100 ohm in parallel with 100 ohm, which drives the load exactly as before. The trim's logic at code 0 in phase 2 has its own .nodeset, because without it tt still needed gmin stepping. With both, the log shows no stepping and no fallback at tt, ss_cold and ff_hot.
