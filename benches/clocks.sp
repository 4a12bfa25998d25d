clock generator gaps, early-phase leads and supply current, behind the level shifter
.include design/trim.spice
.include design/ladder.spice

* SUPPLY, AGND AND CLOCK
* agnd is vdd/2 behind 100 ohm in its Norton form. As a voltage source its branch
* current, the leakage of every switch on agnd, entered the convergence test, and
* the operating point fell back to a transient one.
vdd vdd 0 {vdd}
iagnd 0 agnd {vdd/2/100}
ragnd agnd 0 100

* LOGIC CLOCK AND LEVEL SHIFTER
* A vdd_core clock with the 2 ns edges of the divider's output bridge in the
* whole-filter benches. The shifter has its own vdd source, so clock_idd_ua
* stays the generator's and its load's.
vcore vdd_core 0 {vdd_core}
vshift vdd_shift 0 {vdd}
vclk clk_core 0 pulse(0 {vdd_core} 50u 2n 2n {50u-2n} 100u)
xshift vdd_shift 0 vdd_core clk_core clk levelshift

* GENERATOR
xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* START LEVELS
* The clock is low at the operating point, so the generator has one DC state:
* phase 1 low, phase 2 high. Newton starts from it; from zero it needed gmin
* stepping at ss_cold and the transient fallback at ff_hot. The trim's logic
* at code 0 in phase 2 is named too, because without it tt needs gmin stepping,
* and so is the level shifter's state for a low input.
.nodeset v(xshift.inb)={vdd_core} v(xshift.a)={vdd} v(xshift.b)=0 v(xshift.outb)={vdd} v(clk)=0
.nodeset v(xdut.clkb)={vdd} v(xdut.n1)=0 v(xdut.s1)={vdd} v(xdut.a1)=0 v(xdut.m1)={vdd} v(xdut.c1)=0
.nodeset v(p1eb)={vdd} v(p1e)=0 v(p1b)={vdd} v(p1)=0
.nodeset v(xdut.n2)={vdd} v(xdut.n2x)={vdd} v(xdut.s2)=0 v(xdut.a2)={vdd} v(xdut.m2)=0 v(xdut.c2)={vdd}
.nodeset v(p2eb)=0 v(p2e)={vdd} v(p2b)=0 v(p2)={vdd}
.nodeset v(xtrim.sign_b)={vdd} v(xtrim.vsp)={vdd} v(xtrim.vss_phase_b)={vdd} v(xtrim.vss_phase)=0 v(xtrim.agnd_phase_b)=0
.nodeset v(xtrim.to_vss0_b)={vdd} v(xtrim.to_vss0)=0 v(xtrim.to_agnd0)={vdd} v(xtrim.to_agnd0_b)=0
.nodeset v(xtrim.to_vss1_b)={vdd} v(xtrim.to_vss1)=0 v(xtrim.to_agnd1)={vdd} v(xtrim.to_agnd1_b)=0
.nodeset v(xtrim.to_vss2_b)={vdd} v(xtrim.to_vss2)=0 v(xtrim.to_agnd2)={vdd} v(xtrim.to_agnd2_b)=0
.nodeset v(xtrim.to_vss3_b)={vdd} v(xtrim.to_vss3)=0 v(xtrim.to_agnd3)={vdd} v(xtrim.to_agnd3_b)=0

* FILTER LOAD
* The ladder cell and the trim take the phases as in the filter, the trim at
* code 0 as in the whole-filter benches. The OTAs are left out, and the input,
* their outputs and their summing nodes are tied to agnd. In the filter these
* nets sit on 15 to 20 pF loads or on the integrating capacitors and move by millivolts
* at a clock edge against the full gate swing, so the gates draw the same charge,
* and the summing nodes, which have no DC path of their own, get a defined
* operating point.
xladder vdd 0 agnd agnd agnd agnd agnd agnd agnd agnd p1 p1b p1e p1eb p2 p2b p2e p2eb ladder
xtrim vdd 0 agnd agnd p1 p1b p1e p1eb p2 p2b p2e p2eb 0 0 0 0 0 trim

.options method=gear reltol=1e-4

.control
save vdd vdd#branch clk p1 p1b p1e p1eb p2 p2b p2e p2eb
tran 1n 204u 0 500n

* START-UP STATE
* The clock starts low, so phase 2 must be high from the operating point on.
let hi = v(vdd)[0]
let start_error_v = max(max(max(abs(v(p2)[0]-hi), abs(v(p2e)[0]-hi)), max(abs(v(p1b)[0]-hi), abs(v(p1eb)[0]-hi))), max(max(abs(v(p2b)[0]), abs(v(p2eb)[0])), max(abs(v(p1)[0]), abs(v(p1e)[0]))))
print start_error_v

* NORMALIZED OUTPUTS
let u1 = v(p1)/v(vdd)
let u1b = v(p1b)/v(vdd)
let u1e = v(p1e)/v(vdd)
let u1eb = v(p1eb)/v(vdd)
let u2 = v(p2)/v(vdd)
let u2b = v(p2b)/v(vdd)
let u2e = v(p2e)/v(vdd)
let u2eb = v(p2eb)/v(vdd)

* Every crossing has its own measure name. One that finds nothing leaves its vector
* undefined, so the line that uses it fails and voids the run instead of reusing a value.
* A gap runs from the last signal of one phase to leave its active level to the first
* signal of the other phase to reach it.

* FIRST PHASE 1 AFTER START
meas tran te2 when u2=0.5 fall=1 td=49u
meas tran tf1e when u1e=0.5 rise=1 td=49u
let first_gap_ns = (tf1e - te2)*1e9
print first_gap_ns

* PHASE 1 TO PHASE 2, CLOCK FALLING AT 200 US
meas tran ta1 when u1=0.5 fall=1 td=199u
meas tran ta1e when u1e=0.5 fall=1 td=199u
meas tran ta1b when u1b=0.5 rise=1 td=199u
meas tran ta1eb when u1eb=0.5 rise=1 td=199u
meas tran tb2 when u2=0.5 rise=1 td=199u
meas tran tb2e when u2e=0.5 rise=1 td=199u
meas tran tb2b when u2b=0.5 fall=1 td=199u
meas tran tb2eb when u2eb=0.5 fall=1 td=199u
let gap_ns = (min(min(tb2, tb2e), min(tb2b, tb2eb)) - max(max(ta1, ta1e), max(ta1b, ta1eb)))*1e9
let lead_ns = (ta1 - ta1e)*1e9
let leadb_ns = (ta1b - ta1eb)*1e9
print gap_ns lead_ns leadb_ns

* PHASE 2 TO PHASE 1, CLOCK RISING AT 150 US
meas tran tc2 when u2=0.5 fall=1 td=149u
meas tran tc2e when u2e=0.5 fall=1 td=149u
meas tran tc2b when u2b=0.5 rise=1 td=149u
meas tran tc2eb when u2eb=0.5 rise=1 td=149u
meas tran td1 when u1=0.5 rise=1 td=149u
meas tran td1e when u1e=0.5 rise=1 td=149u
meas tran td1b when u1b=0.5 fall=1 td=149u
meas tran td1eb when u1eb=0.5 fall=1 td=149u
let gap_ns = (min(min(td1, td1e), min(td1b, td1eb)) - max(max(tc2, tc2e), max(tc2b, tc2eb)))*1e9
let lead_ns = (tc2 - tc2e)*1e9
let leadb_ns = (tc2b - tc2eb)*1e9
print gap_ns lead_ns leadb_ns

* PHASE LENGTHS
meas tran tg2 when u2=0.5 rise=1 td=99u
let phase1_us = (ta1 - td1)*1e6
let phase2_us = (tc2 - tg2)*1e6
print phase1_us phase2_us

* SUPPLY CURRENT OVER ONE PERIOD
meas tran idd avg vdd#branch from=100u to=200u
let clock_idd_ua = -idd*1e6
print clock_idd_ua
.endc
.end
