level shifter delay, duty distortion and output edges into the clock generator

* SUPPLIES AND INPUT
* The shifter has its own vdd source, so its supply current excludes the generator's.
vdd vdd 0 {vdd}
vshift vdd_shift 0 {vdd}
vcore vdd_core 0 {vdd_core}
vin in 0 pulse(0 {vdd_core} 50u 3n 3n {50u-3n} 100u)

xdut vdd_shift 0 vdd_core in clk levelshift

* CLOCK GENERATOR LOAD
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
cp1 p1 0 0.2p
cp1b p1b 0 0.2p
cp1e p1e 0 0.2p
cp1eb p1eb 0 0.2p
cp2 p2 0 0.2p
cp2b p2b 0 0.2p
cp2e p2e 0 0.2p
cp2eb p2eb 0 0.2p

* START LEVELS
* The input is low at the operating point, so the clock is low and the generator
* starts with phase 1 low and phase 2 high, as in the clocks testbench.
.nodeset v(xdut.inb)={vdd_core} v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.outb)={vdd} v(clk)=0
.nodeset v(xclock.clkb)={vdd} v(xclock.n1)=0 v(xclock.s1)={vdd} v(xclock.a1)=0 v(xclock.m1)={vdd} v(xclock.c1)=0
.nodeset v(p1eb)={vdd} v(p1e)=0 v(p1b)={vdd} v(p1)=0
.nodeset v(xclock.n2)={vdd} v(xclock.n2x)={vdd} v(xclock.s2)=0 v(xclock.a2)={vdd} v(xclock.m2)=0 v(xclock.c2)={vdd}
.nodeset v(p2eb)=0 v(p2e)={vdd} v(p2b)=0 v(p2)={vdd}

.options method=gear reltol=1e-4

.control
save vdd vdd_core in clk vshift#branch vcore#branch
tran 1n 204u 0 500n

* NORMALIZED LEVELS
let uin = v(in)/v(vdd_core)
let uout = v(clk)/v(vdd)

* Every crossing has its own measure name. One that finds nothing leaves its
* vector undefined, so the line that uses it fails and voids the run.

* RISING EDGE AT 150 US
meas tran tin_rise when uin=0.5 rise=1 td=149u
meas tran tout_rise when uout=0.5 rise=1 td=149u
meas tran tout_10r when uout=0.1 rise=1 td=149u
meas tran tout_90r when uout=0.9 rise=1 td=149u
let delay_rise_ns = (tout_rise - tin_rise)*1e9
let rise_ns = (tout_90r - tout_10r)*1e9

* FALLING EDGE AT 200 US
meas tran tin_fall when uin=0.5 fall=1 td=199u
meas tran tout_fall when uout=0.5 fall=1 td=199u
meas tran tout_90f when uout=0.9 fall=1 td=199u
meas tran tout_10f when uout=0.1 fall=1 td=199u
let delay_fall_ns = (tout_fall - tin_fall)*1e9
let fall_ns = (tout_10f - tout_90f)*1e9

* DUTY DISTORTION
let duty_ns = (tout_fall - tout_rise)*1e9 - (tin_fall - tin_rise)*1e9
print delay_rise_ns delay_fall_ns duty_ns rise_ns fall_ns

* STATIC CURRENT
* The worst of both supplies, each averaged over 10 us in each settled state.
meas tran ishift_low avg vshift#branch from=120u to=130u
meas tran ishift_high avg vshift#branch from=185u to=195u
meas tran icore_low avg vcore#branch from=120u to=130u
meas tran icore_high avg vcore#branch from=185u to=195u
let static_pa = max(max(abs(ishift_low), abs(ishift_high)), max(abs(icore_low), abs(icore_high)))*1e12
print static_pa
.endc
.end
