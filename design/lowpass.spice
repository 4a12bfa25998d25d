* Third-order elliptic SC lowpass, LDI leapfrog
.subckt lowpass vdd vss agnd clk in out trim0 trim1 trim2 trim3 trim4

* CLOCK AND BIAS
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd vss ib1 ib2 ib3 bias

* INTEGRATORS: the OTAs, and the capacitors and switches in the ladder cell
xota1 vdd vss agnd sum1 v1 ib1 ota
xota2 vdd vss agnd sum2 v2 ib2 ota
xota3 vdd vss agnd sum3 out ib3 ota
xladder vdd vss agnd in v1 v2 out sum1 sum2 sum3 p1 p1b p1e p1eb p2 p2b p2e p2eb ladder

* OFFSET TRIM
xtrim vdd vss agnd sum3 p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3 trim4 trim

.ends lowpass
