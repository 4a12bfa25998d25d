* Switched-capacitor ladder: the capacitor array and the switches of the three
* integrators, without their OTAs. The lowpass and the stability fixtures both
* instantiate this cell, so the fixtures see every change of the filter's wiring.
*
* Top plates face the summing nodes. The switched capacitors of one integrator
* share their top-plate switches, because they all dump in the same phase. The
* top-plate switches open on the early phases (bottom-plate switching), so the
* charge they inject does not depend on the signal.
.subckt ladder vdd vss agnd in v1 v2 out sum1 sum2 sum3 p1 p1b p1e p1eb p2 p2b p2e p2eb

xcaps sum1 t1 v1 out bin b12 bd1 sum2 t2 v2 b21 b23 sum3 t3 b32 bd3 vss caparray

* OUTPUT LOADS
* Each OTA's output noise above its unity-gain frequency is sampled at the end of
* every phase. 20 pF on v1 and v2, and 15 pF on out beside the ADC's own 5 pF,
* narrow that band. 5 pF more on out took only 1 uV off the noise estimate.
xload1 v1 vss cap_cmim w=115.4u l=115.4u                ; 20 pF
xload2 v2 vss cap_cmim w=115.4u l=115.4u
xload3 out vss cap_cmim w=100u l=100u                    ; 15 pF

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

.ends ladder
