pd_entry: output current after the power-down pin rises, 1.0 V input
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

* POWER-DOWN
* The run starts from the operating point with pd low, and pd rises at
* 0.5 us with a 5 ns edge.
let edge = vector(6)
let edge[0] = 0
let edge[1] = 0
let edge[2] = 0.5e-6
let edge[3] = 0
let edge[4] = 0.505e-6
let edge[5] = bench_vdd
alter @vpd[pwl] = edge
save vsense#branch pd
option reltol=1e-4 method=gear
tran 10n 3u 0 10n

let i_start = i(vsense)[0]
if i_start < 50e-6
  echo "pd_entry: no output current before the edge"
  quit 1
end

* Last time at 1 uA or more, after the edge. A current still at 1 uA at the
* end of the run gives the run length, a lower bound.
let above = (time gt 0.5e-6) * (abs(i(vsense)) ge 1e-6)
let t_last = vecmax(time * above)
let t_end = time[length(time) - 1]
if t_last >= t_end
  echo "pd_entry: output current still 1 uA or more at the end of the run"
end
let off_us = (t_last - 0.5e-6) * 1e6
let end_na = abs(i(vsense)[length(time) - 1]) * 1e9
echo "off_us = $&off_us"
echo "end_na = $&end_na"
.endc
.end
