bias start-up on a fast and a slow supply ramp
.include design/bias.spice
.include design/ota.spice

* SUPPLIES
* Each copy has its own agnd at half its supply, and each OTA follows it in unity
* feedback with 2 pF of load.
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})

* FAST RAMP
eagnd_fast agnd_fast_source 0 vdd_fast 0 0.5
ragnd_fast agnd_fast_source agnd_fast 100
xbias_fast vdd_fast 0 ib1_fast ib2_fast ib3_fast bias
vsense_fast ib1_fast load1_fast 0
xota1_fast vdd_fast 0 agnd_fast out1_fast out1_fast load1_fast ota
xota2_fast vdd_fast 0 agnd_fast out2_fast out2_fast ib2_fast ota
xota3_fast vdd_fast 0 agnd_fast out3_fast out3_fast ib3_fast ota
xcl1_fast out1_fast 0 cap_cmim w=36.6u l=36.6u
xcl2_fast out2_fast 0 cap_cmim w=36.6u l=36.6u
xcl3_fast out3_fast 0 cap_cmim w=36.6u l=36.6u

* SLOW RAMP
eagnd_slow agnd_slow_source 0 vdd_slow 0 0.5
ragnd_slow agnd_slow_source agnd_slow 100
xbias_slow vdd_slow 0 ib1_slow ib2_slow ib3_slow bias
vsense_slow ib1_slow load1_slow 0
xota1_slow vdd_slow 0 agnd_slow out1_slow out1_slow load1_slow ota
xota2_slow vdd_slow 0 agnd_slow out2_slow out2_slow ib2_slow ota
xota3_slow vdd_slow 0 agnd_slow out3_slow out3_slow ib3_slow ota
xcl1_slow out1_slow 0 cap_cmim w=36.6u l=36.6u
xcl2_slow out2_slow 0 cap_cmim w=36.6u l=36.6u
xcl3_slow out3_slow 0 cap_cmim w=36.6u l=36.6u

.options method=gear reltol=1e-4
.control
save i(vsense_fast) i(vsense_slow) v(vdd_fast) v(vdd_slow)
tran 0.1u 1.2m 0 2u
let tstop = time[length(time)-1]

* The settling time is the last sample outside +/-10% of the final current, less the
* last sample below 90% of the supply, and never negative. A reference that has not
* started is charged the whole run after the 90% point.
foreach ramp fast slow
  let iout = i(vsense_$ramp)
  let final = iout[length(iout)-1]
  let supply = v(vdd_$ramp)
  let t90 = vecmax(time * (supply lt 0.9*supply[length(supply)-1]))
  let outside = abs(iout - final) gt 0.1*abs(final)
  let tlast = vecmax(time * outside)
  let settle = tlast - t90
  if settle lt 0
    let settle = 0
  end
  if final lt 0.5e-6
    let settle = tstop - t90
  end
  let iref_ua = final*1e6
  let time_us = settle*1e6
  echo "iref_ua = $&iref_ua"
  echo "time_us = $&time_us"
end
.endc
.end
