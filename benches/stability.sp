loop gain of each OTA in its integrator, both phases
.include design/trim.spice

* Each fixture holds one integrator as the lowpass wires it, with the switches
* held in one phase and the neighbouring OTAs' outputs and summing nodes at agnd.
* Both phases print under one name, so the row holds the worse of the two.
* The loop is broken at the OTA's inverting input: 1e9 H carries the DC path,
* 1 F brings the test signal. The OTA's own input capacitance leaves the
* summing node, an error near 1% of its several pF.

* INTEGRATOR 1
.subckt fixture1 vdd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ib test
xota vdd 0 agnd inn v1 ib ota
lbreak sum1 inn 1e9
cbreak test inn 1
rdc sum1 v1 1e12
xcaps sum1 v1 t1 bin t1 b12 t1 bd1 sum1 agnd
+ agnd agnd t2 b21 t2 agnd
+ agnd agnd agnd agnd agnd agnd agnd v1 0 caparray
xsin agnd bin ph1 ph1b vdd 0 tgate
xsin0 bin agnd ph2 ph2b vdd 0 tgate
xs12 agnd b12 ph1 ph1b vdd 0 tgate
xs120 b12 agnd ph2 ph2b vdd 0 tgate
xsd1 v1 bd1 ph1 ph1b vdd 0 tgate
xsd10 bd1 agnd ph2 ph2b vdd 0 tgate
xst1 t1 sum1 ph1e ph1eb vdd 0 tgate
xst10 t1 agnd ph2e ph2eb vdd 0 tgate
xs21 v1 b21 ph1 ph1b vdd 0 tgate
xs210 b21 agnd ph2 ph2b vdd 0 tgate
xst20 t2 agnd ph1e ph1eb vdd 0 tgate
xst2 t2 agnd ph2e ph2eb vdd 0 tgate
.ends fixture1

* INTEGRATOR 2
.subckt fixture2 vdd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ib test
xota vdd 0 agnd inn v2 ib ota
lbreak sum2 inn 1e9
cbreak test inn 1
rdc sum2 v2 1e12
xcaps agnd agnd t1 agnd t1 b12 t1 agnd agnd agnd
+ sum2 v2 t2 b21 t2 b23
+ agnd agnd t3 b32 t3 agnd agnd agnd 0 caparray
xs21 agnd b21 ph1 ph1b vdd 0 tgate
xs210 b21 agnd ph2 ph2b vdd 0 tgate
xs23 agnd b23 ph1 ph1b vdd 0 tgate
xs230 b23 agnd ph2 ph2b vdd 0 tgate
xst20 t2 agnd ph1e ph1eb vdd 0 tgate
xst2 t2 sum2 ph2e ph2eb vdd 0 tgate
xs12 v2 b12 ph1 ph1b vdd 0 tgate
xs120 b12 agnd ph2 ph2b vdd 0 tgate
xst1 t1 agnd ph1e ph1eb vdd 0 tgate
xst10 t1 agnd ph2e ph2eb vdd 0 tgate
xs32 v2 b32 ph1 ph1b vdd 0 tgate
xs320 b32 agnd ph2 ph2b vdd 0 tgate
xst3 t3 agnd ph1e ph1eb vdd 0 tgate
xst30 t3 agnd ph2e ph2eb vdd 0 tgate
.ends fixture2

* INTEGRATOR 3, WITH THE TRIM AND THE ADC LOAD
.subckt fixture3 vdd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ib test
xota vdd 0 agnd inn out ib ota
lbreak sum3 inn 1e9
cbreak test inn 1
rdc sum3 out 1e12
xcaps agnd agnd agnd agnd agnd agnd agnd agnd agnd out
+ agnd agnd t2 agnd t2 b23
+ sum3 out t3 b32 t3 bd3 sum3 agnd 0 caparray
xs32 agnd b32 ph1 ph1b vdd 0 tgate
xs320 b32 agnd ph2 ph2b vdd 0 tgate
xsd3 out bd3 ph1 ph1b vdd 0 tgate
xsd30 bd3 agnd ph2 ph2b vdd 0 tgate
xst3 t3 sum3 ph1e ph1eb vdd 0 tgate
xst30 t3 agnd ph2e ph2eb vdd 0 tgate
xs23 out b23 ph1 ph1b vdd 0 tgate
xs230 b23 agnd ph2 ph2b vdd 0 tgate
xst20 t2 agnd ph1e ph1eb vdd 0 tgate
xst2 t2 agnd ph2e ph2eb vdd 0 tgate
xtrim vdd 0 agnd sum3 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 0 0 0 0 trim
xadc out 0 cap_cmim w=57.7u l=57.7u
.ends fixture3

* SUPPLIES AND HELD PHASES
vdd vdd 0 {vdd}
vagnd agnd_source 0 {vdd/2}
ragnd agnd_source agnd 100
vhigh high 0 {vdd}
vlow low 0 0

* Phase 1 held
xbias1 vdd 0 ib11 ib21 ib31 bias
vtest11 test11 0 dc 0 ac 1
vtest21 test21 0 dc 0 ac 1
vtest31 test31 0 dc 0 ac 1
xi1p1 vdd agnd high low high low low high low high ib11 test11 fixture1
xi2p1 vdd agnd high low high low low high low high ib21 test21 fixture2
xi3p1 vdd agnd high low high low low high low high ib31 test31 fixture3

* Phase 2 held
xbias2 vdd 0 ib12 ib22 ib32 bias
vtest12 test12 0 dc 0 ac 1
vtest22 test22 0 dc 0 ac 1
vtest32 test32 0 dc 0 ac 1
xi1p2 vdd agnd low high low high high low high low ib12 test12 fixture1
xi2p2 vdd agnd low high low high high low high low ib22 test22 fixture2
xi3p2 vdd agnd low high low high high low high low ib32 test32 fixture3

.control
op
let agnd_op = v(agnd)
let op_offset = 1000 * (v(xi1p1.v1) - agnd_op)
echo "op_offset_mv = $&op_offset"
let op_offset = 1000 * (v(xi1p2.v1) - agnd_op)
echo "op_offset_mv = $&op_offset"
let op_offset = 1000 * (v(xi2p1.v2) - agnd_op)
echo "op_offset_mv = $&op_offset"
let op_offset = 1000 * (v(xi2p2.v2) - agnd_op)
echo "op_offset_mv = $&op_offset"
let op_offset = 1000 * (v(xi3p1.out) - agnd_op)
echo "op_offset_mv = $&op_offset"
let op_offset = 1000 * (v(xi3p2.out) - agnd_op)
echo "op_offset_mv = $&op_offset"

ac dec 40 1 100meg
let loop11 = -v(xi1p1.sum1) / v(test11)
let loop12 = -v(xi1p2.sum1) / v(test12)
let loop21 = -v(xi2p1.sum2) / v(test21)
let loop22 = -v(xi2p2.sum2) / v(test22)
let loop31 = -v(xi3p1.sum3) / v(test31)
let loop32 = -v(xi3p2.sum3) / v(test32)

foreach ota 1 2 3
  foreach phase 1 2
    let magnitude = db(loop$ota$phase)
    let phase_deg = 180 / pi * cph(loop$ota$phase)
    meas ac ugf$ota$phase when magnitude=0 fall=1
    meas ac crossing$ota$phase find phase_deg when magnitude=0 fall=1
    meas ac low$ota$phase find magnitude at=10
    let margin = 180 + crossing$ota$phase
    let ugf_khz = ugf$ota$phase / 1000
    echo "pm{$ota}_deg = $&margin"
    echo "ugf_khz = $&ugf_khz"
    echo "loop_gain_db = $&low$ota$phase"
  end
end
.endc
.end
