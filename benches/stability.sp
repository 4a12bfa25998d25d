loop gain of each OTA in its integrator, both phases
.include design/trim.spice
.include design/ladder.spice

* Each fixture holds one OTA with the whole ladder cell, the same cell that the
* lowpass instantiates, with the switches held in one phase and the other OTAs'
* outputs and summing nodes at agnd. Fixture 3 adds the trim and the ADC load.
* Both phases print under one name, so the row holds the worse of the two.
* The loop is broken at the OTA's inverting input: 1e9 H carries the DC path,
* 1 F brings the test signal. The OTA's own input capacitance leaves the
* summing node, an error near 1% of its several pF.
* The summing node is closed at DC by 1e9 H across the integrating capacitor.
* A 1 Tohm closure does not converge here, because the solver's 1 pS gmin at
* every junction of the summing node carries more current than the resistor.
* Against the integrating capacitor the inductor resonates near 3 Hz, so the
* sweep starts at 100 Hz.

* INTEGRATOR 1
.subckt fixture1 vdd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ib test
xota vdd 0 agnd inn v1 ib ota
lbreak sum1 inn 1e9
cbreak test inn 1
ldc sum1 v1 1e9
xladder vdd 0 agnd agnd v1 agnd agnd sum1 agnd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ladder
.ends fixture1

* INTEGRATOR 2
.subckt fixture2 vdd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ib test
xota vdd 0 agnd inn v2 ib ota
lbreak sum2 inn 1e9
cbreak test inn 1
ldc sum2 v2 1e9
xladder vdd 0 agnd agnd agnd v2 agnd agnd sum2 agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ladder
.ends fixture2

* INTEGRATOR 3, WITH THE TRIM AND THE ADC LOAD
.subckt fixture3 vdd agnd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ib test
xota vdd 0 agnd inn out ib ota
lbreak sum3 inn 1e9
cbreak test inn 1
ldc sum3 out 1e9
xladder vdd 0 agnd agnd agnd agnd out agnd agnd sum3 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ladder
xtrim vdd 0 agnd sum3 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 0 0 0 0 trim
xadc out 0 cap_cmim w=57.7u l=57.7u
.ends fixture3

* SUPPLIES AND PHASES
vdd vdd 0 {vdd}

* agnd is vdd/2 behind 100 ohm in its Norton form. A voltage source would add its
* branch current, only the pA leakage into agnd, to the convergence test, and the
* last Newton iterates of the three loops move that current by more than abstol.
iagnd 0 agnd {vdd/2/100}
ragnd agnd 0 100

* With the extracted OTAs the phase-2 operating point at tt found no solution by
* gmin or source stepping. 1 pS from every node to ground and 1000 Newton
* iterations a step find it, and move no phase margin by more than 0.1 deg.
.options itl1=1000 rshunt=1e12

.param phase=1
vphase1 ph1 0 {phase == 1 ? vdd : 0}
vphase1b ph1b 0 {phase == 1 ? 0 : vdd}
vphase2 ph2 0 {phase == 2 ? vdd : 0}
vphase2b ph2b 0 {phase == 2 ? 0 : vdd}

* The early phases share the main phases' levels while they are held
xbias vdd 0 ib1 ib2 ib3 bias
vtest1 test1 0 dc 0 ac 1
vtest2 test2 0 dc 0 ac 1
vtest3 test3 0 dc 0 ac 1
xint1 vdd agnd ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ib1 test1 fixture1
xint2 vdd agnd ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ib2 test2 fixture2
xint3 vdd agnd ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ib3 test3 fixture3

.control
foreach phase 1 2
  alterparam phase=$phase
  reset

  * the phase markers let the log check find each phase's operating points
  echo "begin phase $phase"
  op
  let agnd_level = v(agnd)
  let offset1 = 1000 * (v(xint1.v1) - agnd_level)
  let offset2 = 1000 * (v(xint2.v2) - agnd_level)
  let offset3 = 1000 * (v(xint3.out) - agnd_level)
  echo "op_offset_mv = $&offset1"
  echo "op_offset_mv = $&offset2"
  echo "op_offset_mv = $&offset3"

  ac dec 40 100 100meg
  foreach ota 1 2 3
    let loop = -v(xint{$ota}.sum{$ota}) / v(test{$ota})
    let magnitude = db(loop)
    let phase_deg = 180 / pi * cph(loop)
    meas ac ugf$ota$phase when magnitude=0 fall=1
    meas ac crossing$ota$phase find phase_deg when magnitude=0 fall=1
    meas ac low$ota$phase find magnitude at=100
    let margin = 180 + crossing$ota$phase
    let ugf_khz = ugf$ota$phase / 1000
    let low_gain = low$ota$phase
    echo "pm{$ota}_deg = $&margin"
    echo "ugf_khz = $&ugf_khz"
    echo "loop_gain_100_db = $&low_gain"
  end
  echo "end phase $phase"
end
.endc
.end
