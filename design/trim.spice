.subckt trim vdd vss agnd sum p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3 trim4
.param unit_w=1.55u unit_l=1.55u  ; one unit, 3.85 fF, 6.2 fC a step at tt with the switches

* TOP PLATE
xtopsum top sum p1e p1eb vdd vss tgate
xtopgnd top agnd p2e p2eb vdd vss tgate

* SIGN
* The logic devices are 10 um long for slow edges, as in the clock generator.
xsignp sign_b trim4 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xsignn sign_b trim4 vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* PHASE OF THE VSS LEVEL
* The bottom plates follow the main phases, which rise and fall after the early
* ones, so they move only while the top plate is held.
xvsp1 vsp sign_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xvsp2 vsp p1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xvsp3 vss_phase_b trim4 vsp vdd sg13_hv_pmos w=1u l=10u ng=1
xvsp4 vss_phase_b p2 vsp vdd sg13_hv_pmos w=1u l=10u ng=1
xvsn1 vss_phase_b sign_b vsn1 vss sg13_hv_nmos w=0.5u l=10u ng=1
xvsn2 vsn1 p1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xvsn3 vss_phase_b trim4 vsn2 vss sg13_hv_nmos w=0.5u l=10u ng=1
xvsn4 vsn2 p2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xvsip vss_phase vss_phase_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xvsin vss_phase vss_phase_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* PHASE OF THE AGND LEVEL
xagp1 agp sign_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xagp2 agp p2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xagp3 agnd_phase_b trim4 agp vdd sg13_hv_pmos w=1u l=10u ng=1
xagp4 agnd_phase_b p1 agp vdd sg13_hv_pmos w=1u l=10u ng=1
xagn1 agnd_phase_b sign_b agn1 vss sg13_hv_nmos w=0.5u l=10u ng=1
xagn2 agn1 p2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xagn3 agnd_phase_b trim4 agn2 vss sg13_hv_nmos w=0.5u l=10u ng=1
xagn4 agn2 p1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* A selected bit's bottom plate goes to vss in one main phase and to agnd in the
* other, an unselected one stays on agnd. The phases never overlap, so neither do
* the two switches while the bits are static.

* BIT 0, 1 UNIT
xv0p1 to_vss0_b trim0 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv0p2 to_vss0_b vss_phase vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv0n1 to_vss0_b trim0 v0n vss sg13_hv_nmos w=0.5u l=10u ng=1
xv0n2 v0n vss_phase vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xv0ip to_vss0 to_vss0_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv0in to_vss0 to_vss0_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa0p1 to_agnd0 trim0 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa0p2 to_agnd0 agnd_phase_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa0n1 to_agnd0 trim0 a0n vss sg13_hv_nmos w=0.5u l=10u ng=1
xa0n2 a0n agnd_phase_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa0ip to_agnd0_b to_agnd0 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa0in to_agnd0_b to_agnd0 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xsv0 bottom0 to_vss0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsa0 bottom0 agnd to_agnd0 to_agnd0_b vdd vss tgate
xc0_0 top bottom0 cap_cmim w={unit_w} l={unit_l}

* BIT 1, 2 UNITS
xv1p1 to_vss1_b trim1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv1p2 to_vss1_b vss_phase vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv1n1 to_vss1_b trim1 v1n vss sg13_hv_nmos w=0.5u l=10u ng=1
xv1n2 v1n vss_phase vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xv1ip to_vss1 to_vss1_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv1in to_vss1 to_vss1_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa1p1 to_agnd1 trim1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa1p2 to_agnd1 agnd_phase_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa1n1 to_agnd1 trim1 a1n vss sg13_hv_nmos w=0.5u l=10u ng=1
xa1n2 a1n agnd_phase_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa1ip to_agnd1_b to_agnd1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa1in to_agnd1_b to_agnd1 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xsv1 bottom1 to_vss1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsa1 bottom1 agnd to_agnd1 to_agnd1_b vdd vss tgate
xc1_0 top bottom1 cap_cmim w={unit_w} l={unit_l}
xc1_1 top bottom1 cap_cmim w={unit_w} l={unit_l}

* BIT 2, 4 UNITS
xv2p1 to_vss2_b trim2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv2p2 to_vss2_b vss_phase vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv2n1 to_vss2_b trim2 v2n vss sg13_hv_nmos w=0.5u l=10u ng=1
xv2n2 v2n vss_phase vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xv2ip to_vss2 to_vss2_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv2in to_vss2 to_vss2_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa2p1 to_agnd2 trim2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa2p2 to_agnd2 agnd_phase_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa2n1 to_agnd2 trim2 a2n vss sg13_hv_nmos w=0.5u l=10u ng=1
xa2n2 a2n agnd_phase_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa2ip to_agnd2_b to_agnd2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa2in to_agnd2_b to_agnd2 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xsv2 bottom2 to_vss2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsa2 bottom2 agnd to_agnd2 to_agnd2_b vdd vss tgate
xc2_0 top bottom2 cap_cmim w={unit_w} l={unit_l}
xc2_1 top bottom2 cap_cmim w={unit_w} l={unit_l}
xc2_2 top bottom2 cap_cmim w={unit_w} l={unit_l}
xc2_3 top bottom2 cap_cmim w={unit_w} l={unit_l}

* BIT 3, 8 UNITS
xv3p1 to_vss3_b trim3 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv3p2 to_vss3_b vss_phase vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv3n1 to_vss3_b trim3 v3n vss sg13_hv_nmos w=0.5u l=10u ng=1
xv3n2 v3n vss_phase vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xv3ip to_vss3 to_vss3_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xv3in to_vss3 to_vss3_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa3p1 to_agnd3 trim3 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa3p2 to_agnd3 agnd_phase_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa3n1 to_agnd3 trim3 a3n vss sg13_hv_nmos w=0.5u l=10u ng=1
xa3n2 a3n agnd_phase_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xa3ip to_agnd3_b to_agnd3 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xa3in to_agnd3_b to_agnd3 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xsv3 bottom3 to_vss3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsa3 bottom3 agnd to_agnd3 to_agnd3_b vdd vss tgate
xc3_0 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_1 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_2 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_3 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_4 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_5 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_6 top bottom3 cap_cmim w={unit_w} l={unit_l}
xc3_7 top bottom3 cap_cmim w={unit_w} l={unit_l}

.ends trim
