transmission gate on-resistance, off leakage and gate load

* SUPPLY AND AGND
vdd vdd 0 {vdd}
vagnd agnd 0 {vdd/2}

* ON-RESISTANCE
* a runs from 0.3 V to vdd - 0.3 V as vx goes from 0 to 1. b is held 10 mV above a,
* so the current in vsense gives the on-resistance.
von on 0 {vdd}
vonb onb 0 0
vx x 0 0.5
ba a 0 v = 0.3 + v(x)*({vdd} - 0.6)
eb bforce 0 a 0 1
vsense bforce b 10m
xdut a b on onb vdd 0 tgate

* OFF LEAKAGE
vlow low 0 0.3
vhigh high 0 {vdd-0.3}
vleak1 agnd b1 0
vleak2 agnd b2 0
xoff1 low b1 0 vdd vdd 0 tgate
xoff2 high b2 0 vdd vdd 0 tgate

* GATE LOAD
* The gates are switched once at 1 us. The charge drawn from each control source over the
* edge, divided by vdd, is the effective gate capacitance seen by a clock driver.
vgon gon 0 pulse(0 {vdd} 1u 20n 20n 10u 20u)
vgonb gonb 0 pulse({vdd} 0 1u 20n 20n 10u 20u)
xgate agnd agnd gon gonb vdd 0 tgate

.control
dc vx 0 1 0.005
let ron_k = 0.01/abs(i(vsense))/1000
meas dc ron_kohm max ron_k
meas dc ron_min_kohm min ron_k
meas dc ron_mid_kohm find ron_k at=0.5

* Two switches in series with the largest switched capacitor, 25 units of 132 fF.
let tau_ns = 2*ron_kohm*25*0.132
print tau_ns

op
let leak_pa = max(abs(i(vleak1)), abs(i(vleak2)))*1e12
print leak_pa

tran 1n 3u
let ion = -i(vgon)
let ionb = i(vgonb)
meas tran qon integ ion from=0.9u to=2u
meas tran qonb integ ionb from=0.9u to=2u
let vsup = v(vdd)
let cg_on_ff = qon/vsup[0]*1e15
let cg_onb_ff = qonb/vsup[0]*1e15
print cg_on_ff cg_onb_ff
.endc
.end
