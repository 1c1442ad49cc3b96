pd_wake: output current after the power-down pin falls from a long power-down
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
  echo "pd_wake: no output current with pd low"
  quit 1
end
set settled_plot = $curplot

* WAKE-UP
* The run starts from the power-down operating point (the source's DC value),
* and pd falls at 2 us with a 5 ns edge.
alter vpd dc = bench_vdd
let edge = vector(6)
let edge[0] = 0
let edge[1] = bench_vdd
let edge[2] = 2e-6
let edge[3] = bench_vdd
let edge[4] = 2.005e-6
let edge[5] = 0
alter @vpd[pwl] = edge
save vsense#branch pd xdut.xs.nsink
option reltol=1e-4 method=gear
* The run ends 16 us after the event, which is enough to judge 10 us.
tran 0.1u 18u 0 50n

* Last time outside 1% of the settled current, after the edge. A current
* still outside at the end of the run gives the run length, a lower bound.
let error = abs(i(vsense) / {$settled_plot}.i_settled - 1)
let outside = (time gt 2.005e-6) * (error gt 0.01)
let t_last = vecmax(time * outside)
let t_end = time[length(time) - 1]
if t_last >= t_end
  echo "pd_wake: not within 1% at the end of the run"
end
let wake_us = (t_last - 2e-6) * 1e6
let settled_ma = {$settled_plot}.i_settled * 1e3
let after = time gt 2e-6
let wake_min_ua = vecmin(i(vsense) * after + (1 - after)) * 1e6
echo "wake_us = $&wake_us"
echo "settled_ma = $&settled_ma"
echo "wake_min_ua = $&wake_min_ua"

* WAVEFORM FOR THE DATASHEET
linearize i(vsense) v(pd)
wrdata pd_wake_waveform.txt i(vsense) v(pd)
.endc
.end
