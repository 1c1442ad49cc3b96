pd_pulse: output current after a short pd pulse
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}
.csparam bench_vdd = {vdd}
.csparam bench_pulse = {pulse_us * 1e-6}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc

* SETTLED OUTPUT CURRENT
op
let i_settled = i(vsense)
if i_settled < 50e-6
  echo "pd_pulse: no output current with pd low"
  quit 1
end
set settled_plot = $curplot

* PULSE
* The run starts from the running operating point. pd rises at 2 us and
* falls after the pulse length, both edges 5 ns. The wake-up counts from
* the end of the falling edge.
let t_fall = 2.005e-6 + bench_pulse
let t_low = t_fall + 5e-9
let edge = vector(10)
let edge[0] = 0
let edge[1] = 0
let edge[2] = 2e-6
let edge[3] = 0
let edge[4] = 2.005e-6
let edge[5] = bench_vdd
let edge[6] = t_fall
let edge[7] = bench_vdd
let edge[8] = t_low
let edge[9] = 0
alter @vpd[pwl] = edge
* The run ends 16 us after the event, which is enough to judge 10 us.
let t_stop = t_low + 16e-6
save vsense#branch pd
option reltol=1e-4 method=gear
tran 0.1u $&t_stop 0 50n

let t_low = 2.01e-6 + bench_pulse

* Last time outside 1% of the settled current, after the edge. A current
* still outside at the end of the run gives the run length, a lower bound.
let error = abs(i(vsense) / {$settled_plot}.i_settled - 1)
let outside = (time gt t_low) * (error gt 0.01)
let t_last = vecmax(time * outside)
let t_end = time[length(time) - 1]
if t_last >= t_end
  echo "pd_pulse: not within 1% at the end of the run"
end
let pulse_wake_us = (t_last - t_low) * 1e6
if t_last < t_low
  let pulse_wake_us = 0
end
let after = time gt t_low
let pulse_min_ua = vecmin(i(vsense) * after + (1 - after)) * 1e6
echo "pulse_wake_us = $&pulse_wake_us"
echo "pulse_min_ua = $&pulse_min_ua"
let since = time - t_low
wrdata pd_pulse_waveform.txt i(vsense) since
.endc
.end
