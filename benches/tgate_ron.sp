transmission gate on-resistance at the edges of the signal swing

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

* GATES AT AGND - 0.55 V AND AGND + 0.55 V
* The terminals of each gate straddle the level by 5 mV, so the 10 mV across it and the
* current in its source give the on-resistance.
va1 a1 0 {vdd/2 - 0.55 - 5m}
vb1 b1 0 {vdd/2 - 0.55 + 5m}
xlow a1 b1 on onb vdd 0 tgate
va2 a2 0 {vdd/2 + 0.55 - 5m}
vb2 b2 0 {vdd/2 + 0.55 + 5m}
xhigh a2 b2 on onb vdd 0 tgate

.control
op
let ron_low = 0.01/abs(i(vb1))/1000
let ron_high = 0.01/abs(i(vb2))/1000
echo "ron_low_kohm = $&ron_low"
echo "ron_high_kohm = $&ron_high"
if ron_low > ron_high
  echo "ron_kohm = $&ron_low"
else
  echo "ron_kohm = $&ron_high"
end
.endc
.end
