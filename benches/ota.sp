OTA alone: open-loop gain, loop gain in three integrator loads, offset and supply current

* SUPPLIES
vdd vdd 0 {vdd}
vagnd agnd_source 0 {vdd/2}
ragnd agnd_source agnd 100

* OPEN-LOOP GAIN AT FOUR OUTPUT LEVELS
* A 1 GH choke closes each DUT at DC and a 1 F capacitor drives its inverting input
* in AC. The shift source sets the output level at which the gain is taken.
iibmid vdd ibmid 1u
xmid vdd 0 agnd inmid outmid ibmid ota
vshmid outmid shiftmid 0
lfmid shiftmid inmid 1e9
cdmid inmid drivemid 1
vdmid drivemid agnd dc 0 ac 1

iibplus vdd ibplus 1u
xplus vdd 0 agnd inplus outplus ibplus ota
vshplus outplus shiftplus 0.55
lfplus shiftplus inplus 1e9
cdplus inplus driveplus 1
vdplus driveplus agnd dc 0 ac 1

iibminus vdd ibminus 1u
xminus vdd 0 agnd inminus outminus ibminus ota
vshminus outminus shiftminus -0.55
lfminus shiftminus inminus 1e9
cdminus inminus driveminus 1
vdminus driveminus agnd dc 0 ac 1

iibtop vdd ibtop 1u
xtop vdd 0 agnd intop outtop ibtop ota
vshtop outtop shifttop {vdd/2-0.3}
lftop shifttop intop 1e9
cdtop intop drivetop 1
vdtop drivetop agnd dc 0 ac 1

iibbottom vdd ibbottom 1u
xbottom vdd 0 agnd inbottom outbottom ibbottom ota
vshbottom outbottom shiftbottom {0.3-vdd/2}
lfbottom shiftbottom inbottom 1e9
cdbottom inbottom drivebottom 1
vdbottom drivebottom agnd dc 0 ac 1

* LOOP GAIN IN THE INTEGRATOR LOADS
* Loop gain by Middlebrook's double injection at the OTA output, series vz* and shunt iz* in two AC runs
* Case a: unity feedback, 6 pF at the output. This DUT has its own supply for
* the supply current, and its output gives the offset.
vdda vdda 0 {vdd}
iiba vdda iba 1u
xa vdda 0 agnd ba ya iba ota
vza ba ya dc 0 ac 1
iza 0 ba dc 0 ac 0
xcla ba 0 cap_cmim w=63.2u l=63.2u

* Case b: feedback factor 0.5, 5 pF out to inn, 5 pF inn to agnd, 10 pF load
* A 1 GH choke across each feedback capacitor closes the loop at DC. A 1 Tohm
* resistor there lets gate leakage shift the output and defeats gmin stepping.
iibb vdd ibb 1u
xb vdd 0 agnd nb yb ibb ota
vzb bb yb dc 0 ac 1
izb 0 bb dc 0 ac 0
xcfb nb bb cap_cmim w=57.7u l=57.7u
xcsb nb agnd cap_cmim w=57.7u l=57.7u
xclb bb 0 cap_cmim w=81.6u l=81.6u
ldcb nb bb 1e9

* Case c: feedback factor 0.83, 5 pF out to inn, 1 pF inn to agnd, 6 pF load
iibc vdd ibc 1u
xc vdd 0 agnd nc yc ibc ota
vzc bc yc dc 0 ac 1
izc 0 bc dc 0 ac 0
xcfc nc bc cap_cmim w=57.7u l=57.7u
xcsc nc agnd cap_cmim w=25.8u l=25.8u
xclc bc 0 cap_cmim w=63.2u l=63.2u
ldcc nc bc 1e9

.control
set ibnames = ( 1u 0.6u 1.6u )
set suffixes = ( none _ib_low _ib_high )
let pass = 0
foreach ibias $ibnames
  let pass = pass + 1
  set suffix = $suffixes[$&pass]
  if pass = 1
    set suffix = ""
  end
  alter @iibmid[dc] = $ibias
  alter @iibplus[dc] = $ibias
  alter @iibminus[dc] = $ibias
  alter @iibtop[dc] = $ibias
  alter @iibbottom[dc] = $ibias
  alter @iiba[dc] = $ibias
  alter @iibb[dc] = $ibias
  alter @iibc[dc] = $ibias

  * OPERATING POINT
  * A failed operating point falls back to a transient one without notice, so
  * every other output is compared with its target as well.
  op
  let offset = 1000*(v(ya) - v(agnd))
  let idd = -1e6*i(vdda)
  echo "ota_offset{$suffix}_mv = $&offset"
  echo "ota_idd{$suffix}_ua = $&idd"
  let error = abs(v(yb) - v(agnd))
  let error = (error + abs(v(yc) - v(agnd)) + abs(error - abs(v(yc) - v(agnd))))/2
  let error = (error + abs(v(outmid) - v(agnd)) + abs(error - abs(v(outmid) - v(agnd))))/2
  let error = (error + abs(v(outplus) - v(agnd) - 0.55) + abs(error - abs(v(outplus) - v(agnd) - 0.55)))/2
  let error = (error + abs(v(outminus) - v(agnd) + 0.55) + abs(error - abs(v(outminus) - v(agnd) + 0.55)))/2
  let error = (error + abs(v(outtop) - v(vdd) + 0.3) + abs(error - abs(v(outtop) - v(vdd) + 0.3)))/2
  let error = (error + abs(v(outbottom) - 0.3) + abs(error - abs(v(outbottom) - 0.3)))/2
  let error = 1000*error
  echo "ota_op_error{$suffix}_mv = $&error"

  * VOLTAGE INJECTION
  alter @vza[acmag] = 1
  alter @vzb[acmag] = 1
  alter @vzc[acmag] = 1
  alter @iza[acmag] = 0
  alter @izb[acmag] = 0
  alter @izc[acmag] = 0
  ac dec 20 1m 100meg
  let gain_mid = vdb(outmid)[0]
  let gain_plus = vdb(outplus)[0]
  let gain_minus = vdb(outminus)[0]
  let gain_top = vdb(outtop)[0]
  let gain_bottom = vdb(outbottom)[0]
  let gain_swing = (gain_plus + gain_minus - abs(gain_plus - gain_minus))/2
  let gain_rail = (gain_top + gain_bottom - abs(gain_top - gain_bottom))/2
  echo "ota_gain{$suffix}_db = $&gain_mid"
  echo "ota_gain_swing{$suffix}_db = $&gain_swing"
  echo "ota_gain_rail{$suffix}_db = $&gain_rail"
  let tva = -v(ya)/v(ba)
  let tvb = -v(yb)/v(bb)
  let tvc = -v(yc)/v(bc)
  set voltplot = $curplot

  * CURRENT INJECTION
  alter @vza[acmag] = 0
  alter @vzb[acmag] = 0
  alter @vzc[acmag] = 0
  alter @iza[acmag] = 1
  alter @izb[acmag] = 1
  alter @izc[acmag] = 1
  ac dec 20 1m 100meg
  let tia = i(vza)/(1 - i(vza))
  let tib = i(vzb)/(1 - i(vzb))
  let tic = i(vzc)/(1 - i(vzc))
  let tva = {$voltplot}.tva
  let tvb = {$voltplot}.tvb
  let tvc = {$voltplot}.tvc

  * LOOP GAIN, UNITY-GAIN FREQUENCY AND PHASE MARGIN
  * Below about 10 Hz the shunt injection loses its precision, because nearly all
  * of the injected current returns into the OTA. Phase is therefore referred to
  * its value at 100 Hz (point 100), and the 0 dB crossing is searched from there.
  let tloopa = (tva*tia - 1)/(2 + tva + tia)
  let tloopb = (tvb*tib - 1)/(2 + tvb + tib)
  let tloopc = (tvc*tic - 1)/(2 + tvc + tic)
  let dba = db(tloopa)
  let dbb = db(tloopb)
  let dbc = db(tloopc)
  let pha = 180/pi*cph(tloopa)
  let phb = 180/pi*cph(tloopb)
  let phc = 180/pi*cph(tloopc)
  let start = 100
  let pha = 180 + pha - 360*floor(pha[start]/360 + 0.5)
  let phb = 180 + phb - 360*floor(phb[start]/360 + 0.5)
  let phc = 180 + phc - 360*floor(phc[start]/360 + 0.5)
  let ugfa = 0
  let ugfb = 0
  let ugfc = 0
  let pma = 0
  let pmb = 0
  let pmc = 0
  let points = length(frequency)
  let index = start + 1
  while index < points
    let below = index - 1
    if ugfa = 0
      if dba[index] <= 0
        let fraction = dba[below]/(dba[below] - dba[index])
        let ugfa = real(frequency[below]) * (real(frequency[index])/real(frequency[below]))^fraction
        let pma = pha[below] + fraction*(pha[index] - pha[below])
      end
    end
    if ugfb = 0
      if dbb[index] <= 0
        let fraction = dbb[below]/(dbb[below] - dbb[index])
        let ugfb = real(frequency[below]) * (real(frequency[index])/real(frequency[below]))^fraction
        let pmb = phb[below] + fraction*(phb[index] - phb[below])
      end
    end
    if ugfc = 0
      if dbc[index] <= 0
        let fraction = dbc[below]/(dbc[below] - dbc[index])
        let ugfc = real(frequency[below]) * (real(frequency[index])/real(frequency[below]))^fraction
        let pmc = phc[below] + fraction*(phc[index] - phc[below])
      end
    end
    let index = index + 1
  end
  let ugfa_khz = ugfa/1e3
  let ugfb_khz = ugfb/1e3
  let ugfc_khz = ugfc/1e3
  let slowest = (ugfa + ugfb - abs(ugfa - ugfb))/2
  let slowest = (slowest + ugfc - abs(slowest - ugfc))/2
  let tau = 1e6/(2*pi*slowest)
  echo "ota_ugf_a{$suffix}_khz = $&ugfa_khz"
  echo "ota_pm_a{$suffix}_deg = $&pma"
  echo "ota_ugf_b{$suffix}_khz = $&ugfb_khz"
  echo "ota_pm_b{$suffix}_deg = $&pmb"
  echo "ota_ugf_c{$suffix}_khz = $&ugfc_khz"
  echo "ota_pm_c{$suffix}_deg = $&pmc"
  echo "ota_tau{$suffix}_us = $&tau"
end
.endc

.end
