bias_late: output current when IBIAS arrives after pd falls
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}
.csparam bench_vdd = {vdd}
.csparam bench_ibias = {ibias}
.csparam bench_delay = {delay_us * 1e-6}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc

* SETTLED OUTPUT CURRENT
op
let i_settled = i(vsense)
if i_settled < 50e-6
  echo "bias_late: no output current with pd low"
  quit 1
end
set settled_plot = $curplot

* LATE BIAS
* The run starts in power-down with the IBIAS source off (its 10 MOhm
* stays). pd falls at 2 us with a 5 ns edge, and IBIAS rises over 1 us
* from the delay after it. The time counts from the start of that rise.
alter vpd dc = bench_vdd
let edge = vector(6)
let edge[0] = 0
let edge[1] = bench_vdd
let edge[2] = 2e-6
let edge[3] = bench_vdd
let edge[4] = 2.005e-6
let edge[5] = 0
alter @vpd[pwl] = edge
let t_arrive = 2.005e-6 + bench_delay
let bias = vector(6)
let bias[0] = 0
let bias[1] = 0
let bias[2] = t_arrive
let bias[3] = 0
let bias[4] = t_arrive + 1e-6
let bias[5] = bench_ibias
alter ibias dc = 0
alter @ibias[pwl] = bias
* The run ends 16 us after the event, which is enough to judge 10 us.
let t_stop = t_arrive + 16e-6
save vsense#branch
option reltol=1e-4 method=gear
tran 0.1u $&t_stop 0 50n

let t_arrive = 2.005e-6 + bench_delay

let error = abs(i(vsense) / {$settled_plot}.i_settled - 1)
let outside = (time gt t_arrive) * (error gt 0.01)
let t_last = vecmax(time * outside)
let t_end = time[length(time) - 1]
if t_last >= t_end
  echo "bias_late: not within 1% at the end of the run"
end
let bias_late_us = (t_last - t_arrive) * 1e6
let after = time gt 2e-6
let bias_late_min_ua = vecmin(i(vsense) * after + (1 - after)) * 1e6
echo "bias_late_us = $&bias_late_us"
echo "bias_late_min_ua = $&bias_late_min_ua"
let since = time - t_arrive
wrdata bias_late_waveform.txt i(vsense) since
.endc
.end
