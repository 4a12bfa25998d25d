# OTA noise at the hot crossings

## Failure

The noise estimate met the specification's 150 uV at the three corners, but not with margin, and not at every operating point of the ranges. With the OTA of the sampled-noise repair (ota-sampled-noise.md) the model bench's fixtures and model gave 149.0 uV at ff_hot and 152.0 uV at ss MOS, 3.0 V, 85 C with bcs capacitors and resistors (ss_hot_bcs), on the schematic array. We hold every row 15% inside its limit at the corners and at the crossings, so the target is 127.5 uV.

## Cause

Folded kT/C is 88.3 uV at 85 C with capacitors 10% low, and no circuit change short of a larger unit moves it. That leaves the three OTAs about 89 uV, against the 120.1 uV (ff_hot) and 123.8 uV (ss_hot_bcs) that they gave, so their noise power had to fall by about 45%. Above the loop's crossover the OTA's output noise comes from the output stage (xm6, xm7), the nulling resistor and the bias line, and the switched capacitors and the ADC sample all of it. In the 1 Hz to 5 kHz band the flicker noise of the input pair and of its mirror load added 57 uV at ss_hot_bcs, as much as any single white term.

## Fix

Each step was measured with the model bench's fixture deck and model alone (no whole-filter transient), on the schematic array, at the two hot corners. Each line keeps the steps above it.

| Step | ff_hot | ss_hot_bcs | OTA share at ss_hot_bcs |
|---|---|---|---|
| design before this repair | 149.0 uV | 152.0 uV | 123.8 uV |
| bias filter of 10 Mohm rhigh instead of 1 Mohm rppd (4 pF kept) | 139.7 uV | 141.6 uV | 110.8 uV |
| loads of 20, 20 and 15 pF instead of 10, 10 and 5 pF | 131.5 uV | 133.6 uV | 100.3 uV |
| input pair of 20/10 um instead of 10/5 um | 126.3 uV | 127.3 uV | 91.7 uV |
| Cc of 24 pF instead of 16 pF | 122.3 uV | 123.3 uV | 86.1 uV |
| input pair of 40/10 um (W/L 4, 400 um2) | 119.7 uV | 120.3 uV | 81.7 uV |

- The bias filter's corner falls from 40 kHz to 4 kHz, below the loop's crossover. Above the corner the filter's own noise at the mirror's gates falls as 1/(R C^2), so the resistance was raised rather than the capacitance. The resistor is rhigh (3.3 mm of 0.5 um line) because rppd would need 19.5 mm. rhigh loses about a quarter of its value from -40 to 85 C, which only moves the corner. A check deck showed that the kit's rhigh model makes thermal noise in .noise and follows temperature (9.6 Mohm at 85 C and 12.7 Mohm at -40 C for this length).
- The larger output loads narrow the band of the output stage's noise. 5 pF more on out (20 pF beside the ADC) took only 1.0 uV off at ss_hot_bcs, so it was not kept.
- The input pair went to 400 um2 for its flicker noise, with W/L raised from 2 to 4. Its gate capacitance raises each summing node's stray from about 54 fF to 376 to 434 fF at ss_hot_bcs, inside the model's bound of 1 pF.
- Cc of 24 pF (twelve 2 pF plates) narrows the band further.

Three other levers were tried and left out:
- A mirror load of 16/14 um instead of 8/7 um took 1.1 uV off at ff_hot. At ss_hot_bcs the fixture's DC feedback error then read -1.07e-6, below the bench's window of -1e-6, so the bench stopped. The load stayed at 8/7 um.
- A nulling resistor of 30 kohm or 52 kohm instead of 39 kohm both raised the noise, by 0.2 to 0.5 uV.
- A larger array unit would cut kT/C, but it moves every switched capacitor away from the specification's 2 pF and the array's layout is drawn for the 9.33 um unit.

With the stability bench's fixtures on the schematic array the phase margins are 77.4 to 84.5 deg at ff_hot and 81.9 to 87.1 deg at ss_cold, and the loop's unity-gain frequency is 47 to 136 kHz. At 47 kHz a 49 us phase holds 14 time constants, which settles to about 1e-6.

The MIM grows by 8 pF of Cc in each OTA and 30 pF of loads, from about 88,000 um2 to 126,000 um2: Miller capacitors 48,200 um2, output loads 36,600 um2, the array's 361 sites 31,400 um2, bias filters 8,000 um2 and the clock generator's delay capacitors 2,100 um2. The results at the three corners and the five crossings, with the extracted array, are in doc/crossings.md and the README.

## Start-up after the bias filter's change

The first crossings run of this design gave a THD of -81.3 dB at ff MOS, 3.6 V, 85 C with wcs passives (ff_hot_wcs), against -90 to -92 dB at the other crossings. The harmonics were not the cause: the output samples' spectrum was flat at -88 to -98 dBc in every bin, harmonic or not, and the samples' error against a fitted sine fell from -316 uV at the start of the window to a few uV, ringing at the filter's slowest poles. The same run with reltol 1e-4 gave -81.8 dB, and the design before this repair gave -96.0 dB at that crossing.

The 10 Mohm, 4 pF filter charges the mirror's gates with only about 80 nA after power-up, so for about 150 us the output sink carries almost no current. The OTA outputs sat near vdd meanwhile, and the integrators started the window's 4 ms of settling about 1 V from their steady state, against about 70 mV with the 1 Mohm filter. The slowest poles take that error down by about 0.12 a ms, which leaves 0.3 mV at the window. A short run of the first ms with the filter at 1 Mohm rhigh and 4 pF put the output back on the old design's path within 40 us, and 3.3 Mohm with 6 pF or 2.5 Mohm with 8 pF (the same noise as 10 Mohm and 4 pF within 1 uV) both took 80 us.

A fast-start bypass now shorts the filter's resistor while its node is low. A sensing device of four times the diode's size (xsn) sees the filter's node, and a weak PMOS pulls its drain (sense) high while it is off, which turns on an NMOS (xbp) across the resistor. Once the node is near its final voltage, sense falls to 12 to 26 mV and the bypass is held off by 0.59 to 0.79 V, at the three corners and the five crossings (an operating-point check of one OTA with the bias block). The first ms of the THD testbench at ff_hot_wcs then follows the 1 Mohm filter's path within 10 mV, and the noise estimate did not move (120.05 uV at ss_hot_bcs, with the fixture deck and model alone).

## Second harmonic at the cold slow crossing

With this design the THD at ss MOS, 3.0 V, -40 C with bcs passives (ss_cold_bcs) is -90.7 dB in the crossings' run, 0.7 dB inside the -90 dB bar, where the design before this repair gave -95.3 dB (the same testbench at that crossing). It is a true second harmonic at -92.1 dBc, and reltol 1e-4 gave the same figure (-90.96 dB). Each change was undone on its own in a run of the THD testbench at that crossing, and none brought the harmonic back down:

| Undone | THD |
|---|---|
| the input pair at 20/10 um | -91.25 dB |
| Cc at 16 pF | -91.66 dB |
| the output loads at 10, 10 and 5 pF | -90.26 dB |
| the input pair, Cc and the loads together | -90.98 dB |
| the bias filter at 1 Mohm rppd | -90.57 dB |
| the array of the design before this repair | -90.26 dB |
| the fast-start bypass and the clock generator's change (the crossings' first run) | -90.24 dB |

The cause is not found yet. The row keeps 30.7 dB of margin to the specification's -60 dB, and at the locked corners the THD is -96.7 dB (ss_cold) and -97.8 dB (ff_hot) in the clean-clone CI run of 582f9a5.
