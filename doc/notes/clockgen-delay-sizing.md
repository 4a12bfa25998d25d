# Clock generator: gap and lead too short in the first cut

The first cut used l=20u for the gap nmos into 0.3 pF and l=4u for the lead pmos into 50 fF. The clocks bench gave a gap of 89 ns and a lead of 7.8 ns at tt (the clocks testbench at tt), both under their windows of 100 to 500 ns and 20 to 100 ns.

The delays of these long-channel stages hardly move across corners (92, 89 and 84 ns for the gap at ss_cold, tt and ff_hot), because the higher mobility in the cold offsets the higher threshold and the lower supply. We therefore scaled the lengths in proportion and did not add margin for corner spread. The gap nmos went to l=40u into the same 0.3 pF and the lead pmos to l=12u into 0.1 pF. The gap is now 194 to 207 ns and the lead 44 to 50 ns over the three corners.

## Later change for the whole filter

In the whole filter the generator had two faults that its own testbench did not show (see the note on the whole-filter transient). The main phases rose together with the early ones, so the bottom plates of the switched capacitors moved while their top plates floated, and the 20 to 40 um devices belonged to the setting in which the transistor model returned NaN. The lead inverter now has a long NMOS as well as a long PMOS, so each main phase rises and falls after its early phase, and every delay device is at most 10 um long with four times the capacitance (1.2 pF for the gap, 0.4 pF for the lead). The clocks testbench gives a gap of 163 ns and a lead of 42 ns at tt, 167 and 45 ns at ss_cold, and 152 and 38 ns at ff_hot.

## Weak logic for the whole filter

Every logic device of the generator is now 10 um long (0.5 um NMOS, 1 um PMOS), and so is every logic device of the trim. This is for the simulator, not for the timing (see the note on the whole-filter transient): each edge now takes about 10 ns, and a time step that lands on an edge no longer lets Newton throw the next node tens of volts past the rail. The slower gates lengthen both delays. The clocks testbench gives a gap of 225 ns and a lead of 53 ns at tt, 227 and 55 ns at ss_cold, and 217 and 49 ns at ff_hot, all inside their windows, and the planted fault with the cross-coupling taken before the delay chains still overlaps the phases by 24 ns at tt.

## On the filter's own load

The clocks testbench loaded every output pair with 20 transmission gates. In the filter, p1 and p2 drive the 7 switches of their phase in the ladder cell and four of the trim's 10 um logic devices, and p1e and p2e drive 4 switches each. The trim's long devices make the main phases the heavier ones, so the main phase falls later and the lead grows. The testbench now instantiates the ladder cell and the trim as the lowpass connects them, and gives the following figures.

| Corner | Gap | Lead |
|---|---|---|
| tt | 228.9 ns | 68.8 ns |
| ss_cold | 229.5 ns | 69.7 ns |
| ff_hot | 220.9 ns | 66.6 ns |

Both stay inside their windows (100 to 500 ns and 20 to 100 ns), but the lead keeps only 30 ns below its maximum at ss_cold, against 45 ns on the old load. The generator is unchanged, and with the planted fault applied the phases overlap by 35.5 ns at tt.

## Lead at the hot slow crossing

On the filter's own load the crossings gave a lead of 94.5 ns at ss MOS, 3.0 V, 85 C with bcs passives (ss_hot_bcs), 5.5 ns inside the 100 ns maximum, where we hold every row 15% inside its limit. The weak output inverters of the main phases carry the heavier load, so their edges stretch most where the devices are slowest. The lead capacitors went from 0.4 pF to 0.19 pF (11.3 um square), which takes about 20 ns off at every corner. The clocks testbench then gives the following leads (signoff sim at each corner).

| Corner | Lead |
|---|---|
| tt | 48.8 to 49.0 ns |
| ss_cold | 48.0 to 48.1 ns |
| ff_hot | 48.6 to 48.8 ns |
| ss_cold_bcs | 43.9 to 44.0 ns |
| ss_hot_bcs | 67.8 to 68.0 ns |
| ff_hot_wcs | 52.7 to 52.9 ns |

The gaps did not move.
