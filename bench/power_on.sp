power_on: output current after VDD ramps from zero with pd low
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}
.csparam bench_vdd = {vdd}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc

* SETTLED OUTPUT CURRENT
op
let i_settled = i(vsense)
if i_settled < 50e-6
  echo "power_on: no output current with pd low"
  quit 1
end
set settled_plot = $curplot

* POWER-ON
* Every node starts at zero and VDD rises over 5 us. pd stays low, and the
* trim pins follow VDD. IBIAS, an ideal source, flows from the start.
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 5e-6
let ramp[3] = bench_vdd
alter @vsupply[pwl] = ramp
save vsense#branch
option reltol=1e-4 method=gear
* The run ends 16 us after the event, which is enough to judge 10 us.
tran 0.1u 21u 0 50n uic

* Last time outside 1% of the settled current, after the ramp. A current
* still outside at the end of the run gives the run length, a lower bound.
let error = abs(i(vsense) / {$settled_plot}.i_settled - 1)
let outside = (time gt 5e-6) * (error gt 0.01)
let t_last = vecmax(time * outside)
let t_end = time[length(time) - 1]
if t_last >= t_end
  echo "power_on: not within 1% at the end of the run"
end
let power_on_us = (t_last - 5e-6) * 1e6
if t_last < 5e-6
  let power_on_us = 0
end
let power_on_min_ua = vecmin(i(vsense)) * 1e6
echo "power_on_us = $&power_on_us"
echo "power_on_min_ua = $&power_on_min_ua"
let since = time - 5e-6
wrdata power_on_waveform.txt i(vsense) since
.endc
.end
