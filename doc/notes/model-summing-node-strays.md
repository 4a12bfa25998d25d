# Model bench: the gain from each OTA's input was 0.7 to 1.1 dB low

## Failure

The model's noise rests on its gain from each OTA's input error to the output, which no locked row compares with the transistors. So the model bench's whole-filter run carries a 10 mV tone in series with each OTA's non-inverting input (2, 3 and 4 kHz, one coherent bin each), and the bench compares the output bins with the model. In its first run at tt (signoff sim of the model bench) the model gave -7.84, -4.40 and +2.75 dB for OTAs 1 to 3, and the transistors -7.14, -3.50 and +3.83 dB. The signal's gain at 1 kHz agreed within 0.013 dB in the same run.

## Cause

Two strays on the summing nodes, which leave the signal alone because every integrator is stray-insensitive, but which the error at the summing node has to charge.

- The model held no stray at all. Each OTA's closed loop in its fixture, read at 1 kHz where it is flat, is the island's capacitance over the feedback capacitance, and it puts 212 to 281 fF of stray on the islands at tt (the extracted wiring of the array, the switches' junctions and the OTA's input).
- The whole-filter benches add 10 fF from every node to ground (cshunt), which ngspice also puts on the inner node of every cap_cmim, behind its 55 mohm series resistor. On the summing nodes this is 10 fF a unit, and the same fixtures with that option read 489 to 1146 fF. The filter's transient cannot drop the option, because without it the bias start-up stopped at 1.6 us with a time step too small.

We found the second by running copies of the bench's filter deck outside the project with ideal OTAs, ideal switches and, in turn, without the trim, with ideal clocks, with agnd stiff, without the ADC load, with reltol 1e-5 and with an ideal capacitor in place of cap_cmim. Only the ideal capacitor, or the option removed, took the tones back to the model of the bare strays.

## Fix

- The model carries a stray capacitance on each island in each phase, taken from the fixtures' closed loops at the same corner (haiku_ladder/model.py, island_strays). The noise estimate uses these strays.
- The bench runs the fixtures' closed loops a second time with the whole-filter bench's cshunt, and compares the tones with a model that carries those strays. The row error_gain_agreement holds the worst of the three to 0.5 dB.

In the next run at tt the model gave -7.00, -3.48 and +3.82 dB against the same transistor figures, and the noise estimate rose from 126.4 to 128.7 uVrms, all from the strays on the OTAs' share.

The shunt is an artefact of the whole-filter benches alone. Their rows move little with it (the gain at 1 kHz by 0.005 dB in the copies with ideal OTAs), and it is not in the noise estimate.
