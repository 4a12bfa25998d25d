.subckt clockgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb

* Every logic device is 10 um long, so each edge takes about 10 ns (16 uA or
* less into 20 to 60 fF). The kit's PSP model has no voltage limiting, and with
* 0.45 um devices a time step that spanned an edge let Newton take the next node
* tens of volts past the rail, the stage after it to kilovolts, and the model to NaN.

* CLOCK INPUT
xmnin clkb clk vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmpin clkb clk vdd vdd sg13_hv_pmos w=1u l=10u ng=1

* PHASE 1 NOR
* Each NOR takes the far end of the other phase's chain. Taken from the NOR outputs
* instead, the symmetric chains cancel and the phases overlap by the lead time.
xmn1a n1 clkb vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmn1b n1 p2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp1a n1x clkb vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmp1b n1 p2 n1x vdd sg13_hv_pmos w=1u l=10u ng=1

* PHASE 1 GAP DELAY
xmn1s s1 n1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1     ; with the gate delays, a gap of about 229 ns in the filter
xmp1s s1 n1 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1     ; matched to the nmos so that both edges are delayed
xc1s s1 vss cap_cmim w=28u l=28u
xmn1r a1 s1 vss vss sg13_hv_nmos w=0.5u l=1u ng=1      ; long to limit crossbar current on the slow ramp
xmp1r a1 s1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* PHASE 1 EARLY OUTPUTS
xmn1eb p1eb a1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp1eb p1eb a1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmn1e p1e p1eb vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp1e p1e p1eb vdd vdd sg13_hv_pmos w=1u l=10u ng=1

* PHASE 1 LEAD DELAY
xmn1l m1 a1 vss vss sg13_hv_nmos w=0.5u l=6u ng=1      ; matched to the pmos, so the main phase also rises late
xmp1l m1 a1 vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1     ; with the gate delays, a lead of about 49 ns in the filter
xc1l m1 vss cap_cmim w=11.3u l=11.3u                   ; 0.19 pF
xmn1c c1 m1 vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xmp1c c1 m1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* PHASE 1 OUTPUTS
xmn1pb p1b c1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp1pb p1b c1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmn1p p1 p1b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp1p p1 p1b vdd vdd sg13_hv_pmos w=1u l=10u ng=1

* PHASE 2 NOR
xmn2a n2 clk vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmn2b n2 p1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp2a n2x clk vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmp2b n2 p1 n2x vdd sg13_hv_pmos w=1u l=10u ng=1

* PHASE 2 GAP DELAY
xmn2s s2 n2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp2s s2 n2 vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xc2s s2 vss cap_cmim w=28u l=28u
xmn2r a2 s2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xmp2r a2 s2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* PHASE 2 EARLY OUTPUTS
xmn2eb p2eb a2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp2eb p2eb a2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmn2e p2e p2eb vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp2e p2e p2eb vdd vdd sg13_hv_pmos w=1u l=10u ng=1

* PHASE 2 LEAD DELAY
xmn2l m2 a2 vss vss sg13_hv_nmos w=0.5u l=6u ng=1
xmp2l m2 a2 vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1
xc2l m2 vss cap_cmim w=11.3u l=11.3u
xmn2c c2 m2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xmp2c c2 m2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* PHASE 2 OUTPUTS
xmn2pb p2b c2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp2pb p2b c2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmn2p p2 p2b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xmp2p p2 p2b vdd vdd sg13_hv_pmos w=1u l=10u ng=1

.ends clockgen
