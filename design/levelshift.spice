.subckt levelshift vdd vss vdd_core in out

* INPUT INVERTER
xmnin inb in vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpin inb in vdd_core vdd_core sg13_hv_pmos w=4u l=1u ng=1     ; wide, because an hv pmos has little overdrive at 1.08 V

* PULL-DOWNS
* Eight squares against the load's tenth of a square. At ss, -40 C, with 1.08 V on
* the gates and 3.6 V across the loads, a pull-down still sinks about seven times the
* load's current at half swing, and the latch keeps switching down to about 0.82 V.
* The 2 um length slows the falling edges of a and b at the fast corners.
xmna a in vss vss sg13_hv_nmos w=16u l=2u ng=1
xmnb b inb vss vss sg13_hv_nmos w=16u l=2u ng=1

* CROSS-COUPLED LOADS
xmpa a b vdd vdd sg13_hv_pmos w=1u l=10u ng=1      ; weak, so that the pull-downs win at every corner
xmpb b a vdd vdd sg13_hv_pmos w=1u l=10u ng=1      ; its rise of b sets the rising delay

* OUTPUT
xmn1 outb b vss vss sg13_hv_nmos w=1u l=5u ng=1     ; half length to keep the load on b light
xmp1 outb b vdd vdd sg13_hv_pmos w=2u l=5u ng=1     ; outb carries the last stage's gates, so its edges stay slow
xmn2 out outb vss vss sg13_hv_nmos w=4u l=10u ng=1  ; edges near 10 ns into the clock generator's 10 um input gates
xmp2 out outb vdd vdd sg13_hv_pmos w=8u l=10u ng=1

.ends levelshift
