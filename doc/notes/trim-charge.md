# Offset trim: charge per code

## Design

The trim cell places 15 unit cap_cmim (1.55 um square, 3.85 fF) in four binary groups on one top-plate node. The top plate goes to the summing node on p1e and to agnd on p2e. Each selected bottom plate swings between agnd and vss on the main phases, in the order that the sign bit selects, and an unselected bottom plate stays on agnd. The vss and agnd switches of each bit are driven by a pair of cross-coupled NOR gates, so they never close together, also when a trim bit changes in mid-phase.

## Results

Charge drawn from the summing node over one period (positive raises the output), from `signoff sim build/dev/trim.toml trim_cell --corner C`. Each run takes about 100 s.

| Code | 0 | +1 | +2 | +4 | +8 | +15 | -1 | -15 | step |
|---|---|---|---|---|---|---|---|---|---|
| tt (fC) | 0.23 | 6.51 | 12.80 | 25.36 | 50.56 | 92.99 | -5.95 | -92.91 | 6.20 |
| ss_cold (fC) | 0.05 | 6.29 | 12.52 | 24.98 | 49.93 | 91.87 | -6.15 | -93.25 | 6.17 |
| ff_hot (fC) | 0.18 | 6.38 | 12.64 | 25.10 | 50.05 | 92.38 | -5.90 | -91.70 | 6.14 |

The step is (q at +15 less q at -15)/30. The code-independent charge at code 0 is 0.05 to 0.23 fC, under 4% of a step.

## Top plate left floating

The first cut moved the bottom plates on the rising edge of the main phase, which rises together with the early phase. The bottom plates therefore moved before the top-plate switch was on, and with all 15 units the floating top plate swung to 0.17 V (and to near vdd for negative codes). The steps lost linearity (all 15 units gave 4.4% less than the sum of the single bits at tt), and runs stopped with 'timestep too small' at agnd at one corner or another. The inverters that make the vss and agnd phase signals now have a slow rise (0.5/12 um PMOS into 0.1 pF, about 40 ns) and a fast fall. The bottom plates then move after the top plate is connected and stop with the main phase. All 15 units now give 1.7% less than the single bits at tt.

## Testbench settings

The top plates float for 100 ns between phases. Without `rshunt=1e13` the ss_cold run crawled near 100 us and was stopped after 14 minutes. The shunt puts less than 0.02 fC a period on the summing node.
