trim charge injector, charge per clock period for eight codes
.include design/trim.spice

* SUPPLIES
vdd vdd 0 {vdd}
vagnd agnd_source 0 {vdd/2}
ragnd agnd_source agnd 100
vhigh high 0 {vdd}

* PHASES
* 100 us period with 100 ns gaps. The run starts in phase 2 so that the top plates have a DC path
* at the operating point. The early phases rise and fall 50 ns ahead of the main ones.
vp2 p2_source 0 pulse({vdd} 0 49.95u 20n 20n 50.13u 100u)
rp2 p2_source p2 1k
vp2b p2b_source 0 pulse(0 {vdd} 49.95u 20n 20n 50.13u 100u)
rp2b p2b_source p2b 1k
vp2e p2e_source 0 pulse({vdd} 0 49.9u 20n 20n 50.13u 100u)
rp2e p2e_source p2e 1k
vp2eb p2eb_source 0 pulse(0 {vdd} 49.9u 20n 20n 50.13u 100u)
rp2eb p2eb_source p2eb 1k
vp1 p1_source 0 pulse(0 {vdd} 50.1u 20n 20n 49.83u 100u)
rp1 p1_source p1 1k
vp1b p1b_source 0 pulse({vdd} 0 50.1u 20n 20n 49.83u 100u)
rp1b p1b_source p1b 1k
vp1e p1e_source 0 pulse(0 {vdd} 50.05u 20n 20n 49.83u 100u)
rp1e p1e_source p1e 1k
vp1eb p1eb_source 0 pulse({vdd} 0 50.05u 20n 20n 49.83u 100u)
rp1eb p1eb_source p1eb 1k

* ONE CELL FOR EACH CODE
vsum_q0 sum_q0 agnd 0
xtrim_q0 vdd 0 agnd sum_q0 p1 p1b p1e p1eb p2 p2b p2e p2eb 0 0 0 0 0 trim
vsum_qp1 sum_qp1 agnd 0
xtrim_qp1 vdd 0 agnd sum_qp1 p1 p1b p1e p1eb p2 p2b p2e p2eb high 0 0 0 0 trim
vsum_qp2 sum_qp2 agnd 0
xtrim_qp2 vdd 0 agnd sum_qp2 p1 p1b p1e p1eb p2 p2b p2e p2eb 0 high 0 0 0 trim
vsum_qp4 sum_qp4 agnd 0
xtrim_qp4 vdd 0 agnd sum_qp4 p1 p1b p1e p1eb p2 p2b p2e p2eb 0 0 high 0 0 trim
vsum_qp8 sum_qp8 agnd 0
xtrim_qp8 vdd 0 agnd sum_qp8 p1 p1b p1e p1eb p2 p2b p2e p2eb 0 0 0 high 0 trim
vsum_qp15 sum_qp15 agnd 0
xtrim_qp15 vdd 0 agnd sum_qp15 p1 p1b p1e p1eb p2 p2b p2e p2eb high high high high 0 trim
vsum_qm1 sum_qm1 agnd 0
xtrim_qm1 vdd 0 agnd sum_qm1 p1 p1b p1e p1eb p2 p2b p2e p2eb high 0 0 0 high trim
vsum_qm15 sum_qm15 agnd 0
xtrim_qm15 vdd 0 agnd sum_qm15 p1 p1b p1e p1eb p2 p2b p2e p2eb high high high high high trim

* The top plates float for 100 ns between phases, and at ss_cold the run crawls near 100 us
* without a shunt. 10 Tohm to ground costs under 0.02 fC a period at the summing node.
.options method=gear reltol=1e-4 rshunt=1e13
.control
save i(vsum_q0) i(vsum_qp1) i(vsum_qp2) i(vsum_qp4) i(vsum_qp8) i(vsum_qp15) i(vsum_qm1) i(vsum_qm15)
tran 10n 330u 0 1u
* charge drawn from sum over one period after two, positive when it raises the output
meas tran q0_coulomb integ i(vsum_q0) from=225u to=325u
meas tran qp1_coulomb integ i(vsum_qp1) from=225u to=325u
meas tran qp2_coulomb integ i(vsum_qp2) from=225u to=325u
meas tran qp4_coulomb integ i(vsum_qp4) from=225u to=325u
meas tran qp8_coulomb integ i(vsum_qp8) from=225u to=325u
meas tran qp15_coulomb integ i(vsum_qp15) from=225u to=325u
meas tran qm1_coulomb integ i(vsum_qm1) from=225u to=325u
meas tran qm15_coulomb integ i(vsum_qm15) from=225u to=325u
let q0_fc = -q0_coulomb*1e15
echo "q0_fc = $&q0_fc"
let qp1_fc = -qp1_coulomb*1e15
echo "qp1_fc = $&qp1_fc"
let qp2_fc = -qp2_coulomb*1e15
echo "qp2_fc = $&qp2_fc"
let qp4_fc = -qp4_coulomb*1e15
echo "qp4_fc = $&qp4_fc"
let qp8_fc = -qp8_coulomb*1e15
echo "qp8_fc = $&qp8_fc"
let qp15_fc = -qp15_coulomb*1e15
echo "qp15_fc = $&qp15_fc"
let qm1_fc = -qm1_coulomb*1e15
echo "qm1_fc = $&qm1_fc"
let qm15_fc = -qm15_coulomb*1e15
echo "qm15_fc = $&qm15_fc"
let lsb_fc = (qp15_fc - qm15_fc)/30
echo "lsb_fc = $&lsb_fc"
.endc
.end
