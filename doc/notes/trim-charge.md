# Offset trim: charge per code

## Design

The trim cell places 15 unit cap_cmim (1.55 um square, 3.85 fF) in four binary groups on one top-plate node. The top plate goes to the summing node on p1e and to agnd on p2e. Each selected bottom plate goes to vss in one main phase and to agnd in the other, in the order that the sign bit selects, and an unselected bottom plate stays on agnd. The main phases rise and fall after the early ones, so a bottom plate only moves while the top plate is held.

## Results

Charge drawn from the summing node over one period (positive raises the output), from the trim_cell testbench (benches/trim_cell.sp) at tt, about 30 s a run:

| Code | 0 | +1 | +2 | +4 | +8 | +15 | -1 | -15 | step |
|---|---|---|---|---|---|---|---|---|---|
| tt (fC) | 0.00 | 6.20 | 12.37 | 24.69 | 49.40 | 92.61 | -6.28 | -93.42 | 6.20 |

The step is (q at +15 less q at -15)/30. The sum of the single bits (92.65 fC) agrees with code +15 within 0.1%. The corners were run only on the first cut below.

## First cut: a floating top plate and a slow cell

The first cut drove the bottom plates from the main phases while the early and main phases still rose together. The bottom plates moved before the top-plate switch was on, the floating top plate swung close to the rails, all 15 units gave 4.4% less than the sum of the single bits at tt, and runs stopped with a timestep too small. It was mended inside the cell with a 40 ns delay on the bottom-plate drive and a cross-coupled NOR pair for each bit, 130 transistors in all, and then gave a step of 6.20, 6.17 and 6.14 fC at tt, ss_cold and ff_hot.

In the whole filter that cell cost about as much simulation time as the rest of the filter, and its latches kept the operating point from converging. The clock generator now delays both edges of the main phases, which removes the cause at the source, so the cell went back to plain gating (84 transistors) and bits that are set while the clock runs are taken as static.

## Testbench settings

The top plates float for 100 ns between phases. Without `rshunt=1e13` the ss_cold run crawled near 100 us. The shunt puts less than 0.02 fC a period on the summing node.
