OTA alone: open-loop DC gain and unity-gain frequency with a 10 pF load

* SUPPLIES AND BIAS
* The filter's bias block feeds each OTA 1 uA from vdd into ib.
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
iib vdd ib 1u

* OPEN LOOP
* A 1 TH choke from the output to inn holds the output at vdd/2 at DC, and a 1 F
* capacitor drives inn in AC. At 10 mHz the choke still returns 2.5e-10 of the
* output, far below 1/A.
xdut vdd 0 mid inn out ib ota
lfb out inn 1e12
cdrive inn drive 1
vdrive drive mid dc 0 ac 1
cload out 0 10p

.control
op
let out_offset_mv = 1000*(v(out) - v(mid))
echo "out_offset_mv = $&out_offset_mv"

ac dec 20 10m 100meg
let dc_gain_db = vdb(out)[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac ugf when vdb(out)=0 fall=1
let ugf_khz = ugf/1e3
echo "ugf_khz = $&ugf_khz"
let phase = 180/pi*cph(v(out))
meas ac phase_at_ugf find phase at=ugf
* The output is inverted against inn, so its phase starts near +180 or -180 deg.
let phase_margin_deg = phase_at_ugf + 180 - 180*phase[0]/abs(phase[0])
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
