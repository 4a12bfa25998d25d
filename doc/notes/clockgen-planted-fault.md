# Clock generator: gap that survived a broken cross-coupling

The first delay inverter of each phase had a long nmos (w=0.5u, l=40u) and a short pmos (l=1u), so it delayed only the rising edge of the phase. With the NOR cross-coupling deliberately taken from the NOR outputs instead of the chain ends, the generator still gave a gap of 133 ns at tt, so the clocks bench could not catch the "clock gap lost" fault. The rising-edge-only delay made the non-overlap by itself, independent of the feedback.

We lengthened the pmos of that inverter to l=20u, which matches its delay to the nmos one and delays both edges by about the same time. The gap now comes from the loop alone. With the faulty cross-coupling the gap is -85 ns at tt, -97 ns at ss_cold and -75 ns at ff_hot, and the correct generator keeps 194 to 207 ns.

The fault is the patch tests/faults/clock_gap_lost.patch (NOR inputs n1 and n2 in place of p1 and p2), run with the clocks testbench at tt, ss_cold and ff_hot.
