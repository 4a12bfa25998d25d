# Capacitor array layout

The array is one flat cell, caparray, written by tools/caparray_layout.py from the counts, nets and unit size in design/caparray.spice. Each integrator's units form one group on a 12 um grid with a ring of dummies on vss. The cell is 370.5 um by 151.1 um.

| Group | Grid before dummies | Columns on the summing node | Columns on t | Spare sites |
|---|---|---|---|---|
| integrator 1 | 9 rows by 9 | 3 (Ck1, Cx13) | 6 (Cin, C12, Cd1) | 3 |
| integrator 2 | 10 rows by 9 | 5 (Ck2) | 4 (C21, C23) | 7 |
| integrator 3 | 10 rows by 7 | 3 (Ck3, Cx31) | 4 (C32, Cd3) | 1 |

Every column holds units of one top-plate net, so a summing-node track crosses only plates on v1, v2 or out and a t track only the switched plates of its own integrator. The columns of the two nets alternate across each group. The script refuses a table in which a column mixes two top-plate nets, and the spare sites are dummies on vss.

Within a group the units of each capacitor sit in pairs mirrored through the centre of the grid. An odd count leaves one unit next to the centre, mirrored by a spare site or by the odd unit of the other capacitor of the same top-plate net. The largest distance from a capacitor's centroid to the centroid of its integrating capacitor is 0.10 pitch (Cx31). A test computes these distances from the tables and holds them to 0.3 pitch.

## Wiring

The bottom plates (Metal5, 10.53 um wide) carry nothing else. A tab 1.15 um below each MIM takes one Via4 to a Metal4 track under the column, 0.86 um away from the MIM, because Magic reads a Via4 under a MIM as a contact to the top plate. The Metal4 tracks drop through Via3 to Metal3 collectors under the bottom ring row.

The top plates rise through a column of seven TopVia1 to the TopMetal1 track of the column. The summing-node or t track runs in the middle of the unit in every column, so all active units see the same track over their plate. The vss track runs beside it. The summing-node tracks meet in a strap above the group and the t tracks in a strap below it. Each vss track is tied to the plate of its top ring dummy by a TopVia1 1.2 um off the MIM. A p+ substrate tie (0.78 um of Activ with one row of contacts, the kit's smallest ptap1 width) runs under the whole vss collector and reaches it through Metal1, Metal2 and stacked Via1 and Via2 every 2 um.

| Port | Labelled on |
|---|---|
| sum1, sum2, sum3 | TopMetal1 strap above the group |
| t1, t2, t3 | TopMetal1 strap below the group |
| v1, out, vss | Metal3 collectors that run under all three groups |
| bin, b12, bd1, v2, b21, b23, b32, bd3 | Metal3 collector under their own group |

Two Metal4 slots lie beside the top-plate track. In the summing-node columns they carry v1, v2 or out, and in the t1 columns one of them carries bd1.

## Results

The sign-off of the array (signoff/caparray.toml) runs the kit's DRC deck, Magic's extraction with netgen, and the array testbench on the extracted netlist at tt, ss_cold and ff_hot. The schematic has no estimated wire loads (cpar lines), since ideal capacitors fail LVS.

| Check | Result |
|---|---|
| DRC, kit deck with the extra rules | no violation |
| LVS | 230 devices and 17 ports match |
| Extracted wiring (caparray.wiring_fF) | 1948 fF |
| Planted unit on the wrong net | caught by LVS |

The testbench drives one bottom-plate net at a time. It reads each capacitor as the current into its summing node and t together, which is how the transfer phase sees it, because t then sits on the summing node and whatever couples to t joins the capacitor. Errors are in percent of the ratio of the counts.

| Ratio | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin/Ck1 | -0.005 | -0.005 | -0.006 |
| C12/Ck1 | -0.003 | -0.002 | -0.003 |
| Cd1/Ck1 | +0.029 | +0.027 | +0.032 |
| Cx13/Ck1 | +0.037 | +0.034 | +0.041 |
| C21/Ck2 | +0.008 | +0.007 | +0.008 |
| C23/Ck2 | -0.002 | -0.002 | -0.003 |
| C32/Ck3 | -0.002 | -0.002 | -0.002 |
| Cd3/Ck3 | +0.000 | +0.000 | +0.000 |
| Cx31/Ck3 | +0.023 | +0.021 | +0.026 |

The same testbench reads the coupling from every switched bottom plate (bin, b12, bd1, b21, b23, b32, bd3) onto each summing node alone. The worst is sum2 to b21 at 0.20 fF, against the row sum_coupling's limit of 2 fF. It is the same at every corner, because the extracted wiring does not change with the corner. The couplings from t to the integrator outputs, which join Ck in the transfer phase, are 0.26 fF (t1 to v1), 0.36 fF (t2 to v2) and 0.24 fF (t3 to out).

## Failures met

- The ratio row stopped with an error at first, because the deck never uses {vdd}. The array has no supply, so the row now gives that as its reason.
- With the summing-node track 0.445 um inside the MIM's edge, every ratio read -0.09 to -0.13% and the summing nodes coupled 5 to 11 fF to switched bottom plates. A track near the edge couples to the plate rim of each unit that it crosses. Moving the track to the middle of the unit cut those couplings by a third.
- A notch in the plate tab under the summing-node track was tried and removed. It cut that coupling by about 1%.
- The first cell had no substrate tie, so Magic left its substrate as a floating node (untied_substrate) with 362 fF to vss and up to 65 fF to each bottom-plate net. The filter would then have been simulated with its bottom plates coupled through a node that is vss on silicon. The p+ strip under the vss collector ties it, and the extracted netlist holds no substrate node.
- Columns that mixed summing-node and t units left the summing nodes 3.9 to 7.2 fF from switched bottom plates, and hid the t tracks' coupling to the integrator outputs from the ratio row. The note on the summing-node coupling of the array gives the cause and the fix.
