# Bias reference: zero state and start-up

## Design

The reference is a beta multiplier in weak inversion, with a 4:1 NMOS pair over 60 kohm of rppd and a PMOS mirror that copies its 1.13 uA to three 1 uA outputs. A kick node detects the zero state and drives the single start-up device (xs) on the PMOS gate.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output current (uA) | 1.00 | 0.75 | 1.33 |
| Supply current of the block with its outputs (uA) | 5.42 | 4.05 | 7.14 |
| Kick node when running (mV) | 25 | 26 | 25 |
| Leakage of xs when running (pA) | 0.02 | 0.00 | 3.6 |

The figures come from an operating-point testbench of the bias cell with kit NMOS loads, which is not kept in the project.

## Core that does not rest at zero

The first cut had only the usual start-up (a weak pull-up on the kick node, a pull-down mirrored from the core and the injection device). With the gate of xs tied to vss, the startup testbench still reached the full current on both ramps at tt, ss_cold and ff_hot, so a start-up fault could not be seen.

Below the supply where anything is on, every device is in weak inversion, and the hv PMOS leaks about ten times more per square than the hv NMOS. The NMOS gate node therefore rode at about 0.7 of the supply during the ramp, and since the multiplier's loop gain at small current is the 4:1 ratio, the leakage grew into the operating point. A transient from the zero state at full supply also started the core within 1 us. A wide off NMOS on the gate node and a long PMOS across the PMOS diode did not help, because the first leaks far less than the PMOS mirror and the second loses its drive as the gate node rises with the supply.

The kick node now also drives a weak hold device (xh) from the NMOS gate node to vss, and the kick pull-up has its gate on vss, so that it wins at low supply. Start-up then has one defined path, through xs, instead of depending on PMOS leakage, which changes by decades over temperature. The kick node and the gate node form a latch. With the kick high the core is held at zero until xs pulls the PMOS gate down and overpowers xh. The pull-down xpd is a quarter of xn1 so that the pull-up can hold the kick high while the supply rises.

## Runs

| Testbench | Corners | Result |
|---|---|---|
| startup, OTA loads | tt, ss_cold, ff_hot | iref_ua 1.00, 0.75, 1.33 and time_us at most 0.56 |
| startup, OTA loads, 5 mismatch samples | tt | iref_ua 0.93 to 1.09 |
| startup with the gate of xs on vss | tt, ss_cold, ff_hot | iref_ua below 5e-5, time_us 300 to 1199 |
| zero state at full supply for 2 ms, gate of xs on vss | tt, ss_cold, ff_hot | below 4e-5 uA at 2 ms |

## Later change

The 400 um pull-up and the 20 um hold device were replaced by series strings of 10 um devices (ten for the pull-up, now about 0.4 uA, and two for the hold), and xpd grew to the size of xn1 so that it still holds the kick low against the stronger pull-up. The single long devices were part of the setting in which whole-filter runs stopped. The startup testbench with OTA loads gives iref_ua of 1.00, 0.75 and 1.33 and time_us of at most 0.33 at tt, ss_cold and ff_hot, and with the gate of xs on vss the current stays below 5e-5 uA at all three.
