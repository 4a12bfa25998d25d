* Third-order elliptic SC lowpass, LDI leapfrog
.subckt lowpass vdd vss agnd clk in out trim0 trim1 trim2 trim3 trim4

* CLOCK AND BIAS
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd vss ib1 ib2 ib3 bias

* INTEGRATORS
xota1 vdd vss agnd sum1 v1 ib1 ota
xota2 vdd vss agnd sum2 v2 ib2 ota
xota3 vdd vss agnd sum3 out ib3 ota

* Top plates face the summing nodes. The switched capacitors of one integrator
* share their top-plate switches, because they all dump in the same phase.
xcaps sum1 v1 t1 bin t1 b12 t1 bd1 sum1 out
+ sum2 v2 t2 b21 t2 b23
+ sum3 out t3 b32 t3 bd3 sum3 v1 vss caparray

* INTEGRATOR 1, TRANSFERS IN PHASE 1
xsin in bin p1 p1b vdd vss tgate
xsin0 bin agnd p2 p2b vdd vss tgate
xs12 v2 b12 p1 p1b vdd vss tgate
xs120 b12 agnd p2 p2b vdd vss tgate
xsd1 v1 bd1 p1 p1b vdd vss tgate
xsd10 bd1 agnd p2 p2b vdd vss tgate
xst1 t1 sum1 p1e p1eb vdd vss tgate
xst10 t1 agnd p2e p2eb vdd vss tgate

* INTEGRATOR 2, SAMPLES IN PHASE 1, TRANSFERS IN PHASE 2
xs21 v1 b21 p1 p1b vdd vss tgate
xs210 b21 agnd p2 p2b vdd vss tgate
xs23 out b23 p1 p1b vdd vss tgate
xs230 b23 agnd p2 p2b vdd vss tgate
xst20 t2 agnd p1e p1eb vdd vss tgate
xst2 t2 sum2 p2e p2eb vdd vss tgate

* INTEGRATOR 3, TRANSFERS IN PHASE 1
xs32 v2 b32 p1 p1b vdd vss tgate
xs320 b32 agnd p2 p2b vdd vss tgate
xsd3 out bd3 p1 p1b vdd vss tgate
xsd30 bd3 agnd p2 p2b vdd vss tgate
xst3 t3 sum3 p1e p1eb vdd vss tgate
xst30 t3 agnd p2e p2eb vdd vss tgate

* OFFSET TRIM
xtrim vdd vss agnd sum3 p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3 trim4 trim

.ends lowpass
