* Two-stage Miller OTA with an NMOS input pair
.subckt ota vdd vss inp inn out ib

* BIAS MIRROR
* The mirror's gates sit behind a 10 Mohm, 4 pF lowpass (4 kHz, below the loop's
* crossover). Without it the reference's noise, mirrored six times into xm7,
* reaches the output above the unity-gain frequency, where the loop no longer
* suppresses it, and the switched capacitors sample it at the end of every phase.
* Above its corner the filter's own noise falls as 1/(R C^2), so the resistor is
* rhigh: 1 Mohm of rppd alone gave 13 to 17% of the output noise. Its 25% drift
* over temperature only moves the corner.
xm0 ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1            ; long L for mirror accuracy
xrf ib gate vss rhigh w=0.5u l=3300u                     ; 10 Mohm at 27 C
xcf gate vss cap_cmim w=51.6u l=51.6u                    ; 4 pF
xm5 tail gate vss vss sg13_hv_nmos w=8u l=4u ng=2        ; tail 2 x ib

* FAST START
* Through the 10 Mohm alone the filter takes about 150 us to charge after power-up,
* the output sits at a rail meanwhile, and the integrators start with about 1 V of
* error that 4 ms of settling leaves at 0.3 mV. While the filter's node is low,
* xsn is off, the weak xsp holds sense high and xbp shorts the resistor. Once the
* node nears its final voltage, xsn pulls sense to about 20 mV and xbp is off by
* 0.6 V or more.
xsn sense gate vss vss sg13_hv_nmos w=16u l=4u ng=2       ; four times xm0
xsp sense vss vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1      ; weak pull-up
xbp ib sense gate vss sg13_hv_nmos w=1u l=1u ng=1         ; bypass of xrf

* INPUT PAIR
* NMOS leaves the tail 0.56 V at ss_cold with the inputs at 1.5 V, where a PMOS
* pair would have about 0.5 V against vdd and a larger gate voltage.
xm1 first inp tail vss sg13_hv_nmos w=40u l=10u ng=4     ; 400 um2 against the pair's flicker noise
xm2 mirror inn tail vss sg13_hv_nmos w=40u l=10u ng=4

* MIRROR LOAD
xm3 mirror mirror vdd vdd sg13_hv_pmos w=8u l=7u ng=1    ; 56 um2, adds 0.4 mV of offset sigma
xm4 first mirror vdd vdd sg13_hv_pmos w=8u l=7u ng=1

* SECOND STAGE
* Six fingers of the load device carry six times its current, so the first stage
* rests at the mirror's gate voltage and the systematic offset stays near zero.
xm6 out first vdd vdd sg13_hv_pmos w=48u l=7u ng=6
xm7 out gate vss vss sg13_hv_nmos w=24u l=4u ng=6       ; sink 6 x ib

* COMPENSATION
* Above the first stage's crossover the output noise of xm6, xm7 and the nulling
* resistor spreads over the band that Cc and the output load leave, and the
* switched capacitors sample all of it. 24 pF of Cc narrows that band, so
* Cc is sized for noise and the phase margin it brings is a side effect.
* The nulling resistor is rppd because it moves only 2% from -40 to 85 C, while
* rhigh falls by a quarter. About 39 kohm against 1/gm of 23 kohm puts the zero in
* the left half-plane. 30 and 52 kohm both sampled more noise.
xrz first zero vss rppd w=1u l=150u
xcc1 zero out cap_cmim w=36.6u l=36.6u                    ; 12 x 2.0 pF
xcc2 zero out cap_cmim w=36.6u l=36.6u
xcc3 zero out cap_cmim w=36.6u l=36.6u
xcc4 zero out cap_cmim w=36.6u l=36.6u
xcc5 zero out cap_cmim w=36.6u l=36.6u
xcc6 zero out cap_cmim w=36.6u l=36.6u
xcc7 zero out cap_cmim w=36.6u l=36.6u
xcc8 zero out cap_cmim w=36.6u l=36.6u
xcc9 zero out cap_cmim w=36.6u l=36.6u
xcc10 zero out cap_cmim w=36.6u l=36.6u
xcc11 zero out cap_cmim w=36.6u l=36.6u
xcc12 zero out cap_cmim w=36.6u l=36.6u

.ends ota
