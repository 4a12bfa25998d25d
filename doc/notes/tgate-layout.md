# Transmission gate layout

The transmission gate (design/tgate.spice) is one cell, tgate, written by tools/tgate_layout.py from the kit's PCells nmosHV (0.5 um by 0.45 um) and pmosHV (1 um by 0.45 um), each with one finger. The PMOS sits above the NMOS on the same drain and source columns, so a runs up the left column and b up the right one, and the cell is a mirror image of itself through the gates' centre line. A test holds every drawn layer to that symmetry. One layout serves all 26 switches of the filter, and the extracted couplings of a and b are equal.

The gate of the NMOS is contacted below it and that of the PMOS above it, each on a Metal1 bar a Metal1 space past a and b. A ptap1 on vss closes the bottom of the cell and an ntap1 on vdd the top, both as wide as the transistors' Activ and 1 um high, because a narrower ntap1 fails NBL.a. One NWell holds the PMOS, the contact of onb and the ntap, and ThickGateOx covers the whole cell.

| Port | Labelled on |
|---|---|
| a, b | Metal1 column between the two transistors |
| on | Metal1 bar below the NMOS |
| onb | Metal1 bar above the PMOS |
| vss | Metal1 of the ptap1 |
| vdd | Metal1 of the ntap1 |

The height is set by the thick-oxide well rules. The NWell keeps 0.62 um from the NMOS's N+ Activ (NW.d1) and encloses the PMOS's P+ Activ by 0.62 um (NW.c1) and the ntap by 0.62 um (NW.e1), so 1.24 um lie between the two transistors. The cell has no Metal2 and no routing, and the level above reaches every port on Metal1.

## Results

The figures come from `signoff run signoff/tgate.toml` on commit 03d59d4, which ended in SIGNOFF PASS in 7.5 s of wall time (16.0 s of user time).

| Check | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS | matched, 2 devices and 6 ports |
| Size | 16.00 um2 (2.37 um by 6.75 um) |
| Extracted wiring capacitance | 1.44 fF, of which 0.38 fF on a and 0.38 fF on b |

The testbench benches/tgate_ron.sp turns the gate on and holds 10 mV across it, centred once at agnd - 0.55 V and once at agnd + 0.55 V, the filter's signal swing. The row tgate_ron takes the larger of the two.

| Corner | At agnd - 0.55 V | At agnd + 0.55 V | tgate_ron |
|---|---|---|---|
| tt | 4.59 kohm | 7.81 kohm | 7.81 kohm |
| ss_cold | 3.97 kohm | 10.17 kohm | 10.17 kohm |
| ff_hot | 4.84 kohm | 5.93 kohm | 5.93 kohm |

The upper end of the swing is worse because the NMOS carries less there and the PMOS is only twice its width. The schematic gives the same figures within the five digits printed (`signoff sim ... --schematic`), since the extracted wiring does not enter a DC measurement.

The bar of 50 kohm comes from the largest switched capacitor, 25 units of 132 fF (3.3 pF), charged through two gates in series. With 50 kohm in each gate the time constant is 0.33 us, and the charge settles to 1 ppm in 4.6 us, about a tenth of the shortest 45 us phase. A wider gate would lower the resistance further but inject more charge, so the bar is not tightened towards the measured value.

Mismatch, charge injection and the off leakage were not simulated in this sign-off. The whole-filter benches still simulate the schematic of the gate.

## Failures met

- The first cut passed DRC and LVS as drawn. The rule values were taken from the kit's DRC deck before placing anything, and the script refuses a gate contact closer than Cnt.e to its device.
- The first picture of the cell, made with the 6 um margin that suits the array, showed the cell as a small patch in an empty frame. tools/layout_plot.py now takes the margin as an option, and doc/tgate.png uses 0.5 um.
- The kit's PCell library prints "Python package 'psutil' not found!" for every PCell that it builds. It uses psutil only to find out whether it runs inside KLayout's editor, and the cells are drawn the same without it, so the warning is left as it is.
