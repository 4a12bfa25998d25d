.subckt bias vdd vss ib1 ib2 ib3

* CORE
xn1 gn gn vss vss sg13_hv_nmos w=4u l=2u ng=1            ; weak inversion at 1.15 uA
xn2a gp gn src vss sg13_hv_nmos w=4u l=2u ng=1           ; four copies of xn1 for a 4:1 ratio
xn2b gp gn src vss sg13_hv_nmos w=4u l=2u ng=1
xn2c gp gn src vss sg13_hv_nmos w=4u l=2u ng=1
xn2d gp gn src vss sg13_hv_nmos w=4u l=2u ng=1
xr1 src vss vss rppd w=0.5u l=116u                       ; 60 kohm, rppd moves 2% over temperature
xp3 gp gp vdd vdd sg13_hv_pmos w=2.3u l=4u ng=1          ; 1.15 to 1 against the outputs
xp4 gn gp vdd vdd sg13_hv_pmos w=2.3u l=4u ng=1

* OUTPUTS
xp5 ib1 gp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xp6 ib2 gp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xp7 ib3 gp vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* START-UP
* The kick node is high while the core is off. It holds gn at vss through xh, so the
* core cannot start from leakage during the supply ramp, and it turns on xs, which
* pulls gp down hard enough to overcome xh. Once gn rises, xpd pulls the kick to
* near vss and both devices carry only leakage.
* Ten 10 um devices in series make the weak pull-up, about 0.4 uA. Single devices
* of 20 and 400 um stopped whole-filter runs with a timestep too small.
xpu0 pu1 vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu1 pu2 vss pu1 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu2 pu3 vss pu2 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu3 pu4 vss pu3 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu4 pu5 vss pu4 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu5 pu6 vss pu5 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu6 pu7 vss pu6 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu7 pu8 vss pu7 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu8 pu9 vss pu8 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpu9 kick vss pu9 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xpd kick gn vss vss sg13_hv_nmos w=4u l=2u ng=1          ; as xn1, more than twice xpu when running
xs gp kick vss vss sg13_hv_nmos w=1u l=1u ng=1           ; start-up injection
xh gn kick hold vss sg13_hv_nmos w=0.5u l=10u ng=1       ; two in series, weak against xp4 with gp pulled down
xh2 hold kick vss vss sg13_hv_nmos w=0.5u l=10u ng=1
.ends bias
