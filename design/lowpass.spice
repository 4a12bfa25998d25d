* Third-order elliptic SC lowpass, LDI leapfrog
.subckt lowpass vdd vss vdd_core agnd clk rst_n div in out trim0 trim1 trim2 trim3 trim4

* CLOCK PATH
xdivider vdd_core vss clk rst_n div clk_core clkdiv
xshift vdd vss vdd_core clk_core clk_vdd levelshift
xclock vdd vss clk_vdd p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* BIAS
xbias vdd vss ib1 ib2 ib3 bias

* INTEGRATORS: the OTAs, and the capacitors and switches in the ladder cell
xota1 vdd vss agnd sum1 v1 ib1 ota
xota2 vdd vss agnd sum2 v2 ib2 ota
xota3 vdd vss agnd sum3 out ib3 ota
xladder vdd vss agnd in v1 v2 out sum1 sum2 sum3 p1 p1b p1e p1eb p2 p2b p2e p2eb ladder

* OFFSET TRIM
xtrim vdd vss agnd sum3 p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3 trim4 trim

.ends lowpass
