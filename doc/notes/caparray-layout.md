# Capacitor array layout

The array is one flat cell, caparray, written by tools/caparray_layout.py from the counts, nets and unit size in design/caparray.spice. Each integrator's units form one group on a 12 um grid with a ring of dummies on vss. Every capacitor sits in mirrored pairs about its group's centre, and the odd counts keep one unit at or next to the centre. The largest centroid offset is 0.22 pitch (Cx31). The cell is 396 um by 139 um.

The bottom plates (Metal5, 10.53 um wide) carry nothing else. A tab 1.15 um below each MIM takes one Via4 to a Metal4 track under the column, 0.86 um away from the MIM, because Magic reads a Via4 under a MIM as a contact to the top plate. The Metal4 tracks drop through Via3 to Metal3 collectors under the bottom ring row. The top plates rise through a column of seven TopVia1 to one of three TopMetal1 tracks over the column: the top-plate net of the branch capacitors (t1, t2, t3), the summing node and vss. The summing-node tracks meet in a strap above the group and the t tracks in a strap below it. Each vss track is tied to the plate of its top ring dummy by a TopVia1 1.2 um off the MIM. A p+ substrate tie (0.78 um of Activ with one row of contacts, the kit's smallest ptap1 width) runs under the whole vss collector and reaches it through Metal1, Metal2 and stacked Via1 and Via2 every 2 um.

| Port | Labelled on |
|---|---|
| sum1, sum2, sum3 | TopMetal1 strap above the group |
| t1, t2, t3 | TopMetal1 strap below the group |
| v1, out, vss | Metal3 collectors that run under all three groups |
| bin, b12, bd1, v2, b21, b23, b32, bd3 | Metal3 collector under their own group |

No summing-node track lies over a Metal4 track of out or of a switched bottom plate. Those tracks sit in the slots beside the vss track, and the only switched plate next to a summing-node track is bd1, 0.57 um away in plan.

## Results

The sign-off of the array (signoff/caparray.toml) runs the kit's DRC deck, Magic's extraction with netgen, and the ratio testbench on the extracted netlist. The schematic used here has no estimated wire loads (cpar lines), since ideal capacitors fail LVS.

| Check | Result |
|---|---|
| DRC, kit deck with the extra rules | no violation |
| LVS | 230 devices and 17 ports match |
| Extracted wiring (caparray.wiring_fF) | 2874 fF |

These come from `signoff run signoff/caparray.toml` on the working tree with the substrate tie. The ratio testbench drives one bottom-plate net at a time and reads the current into the top-plate net, so the coupling between the two nets of a capacitor counts with the capacitor. Errors are in percent of the ratio of the counts.

| Ratio | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin/Ck1 | +0.132 | +0.120 | +0.147 |
| C12/Ck1 | +0.140 | +0.127 | +0.155 |
| Cd1/Ck1 | +0.132 | +0.120 | +0.146 |
| Cx13/Ck1 | -0.041 | -0.037 | -0.045 |
| C21/Ck2 | +0.111 | +0.101 | +0.123 |
| C23/Ck2 | +0.107 | +0.097 | +0.119 |
| C32/Ck3 | +0.125 | +0.114 | +0.139 |
| Cd3/Ck3 | +0.130 | +0.118 | +0.144 |
| Cx31/Ck3 | +0.029 | +0.027 | +0.033 |

## Failures met

- The ratio row stopped with an error at first, because the deck never uses {vdd}. The array has no supply, so the row now gives that as its reason.
- With the summing-node track 0.445 um inside the MIM's edge, every ratio read -0.09 to -0.13% and the summing nodes coupled 5 to 11 fF to switched bottom plates. A track near the edge couples to the plate rim of each unit that it crosses, so the summing-node units gained more than the branch units. We moved the summing-node track to the middle of the unit. The ratios now read +0.03 to +0.15% and those couplings fell by a third.
- A notch in the plate tab under the summing-node track was tried and removed. It cut that coupling by about 1%.
- The first cell had no substrate tie, so Magic left its substrate as a floating node (untied_substrate) with 362 fF to vss and up to 65 fF to each bottom-plate net. The filter would then have been simulated with its bottom plates coupled through a node that is vss on silicon. The p+ strip under the vss collector ties it, and the extracted netlist now holds no substrate node. The wiring figure (caparray.wiring_fF) reads 2874 fF against 3229 fF without the tie, and the ratios did not move.

## Open items

- The summing nodes still couple 3.9 to 7.2 fF to switched bottom plates (sum3 to b32 is the largest), where the design review estimated under 2% of a unit (2.6 fF). It comes from the summing-node tracks crossing the plates of the branch capacitors' units in their column. The filter's benches will show whether it matters.
