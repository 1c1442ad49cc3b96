wake_swing: output current during a wake-up with a 10 MHz input
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc} sin({vin_dc} {vin_pp / 2} {fin})
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}
.csparam bench_vdd = {vdd}
.csparam bench_period = {1 / fin}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc

* WAKE-UP UNDER SIGNAL
* The run starts from the power-down operating point with the sine running,
* and pd falls at 2 us with a 5 ns edge. The run ends 14 us after it, where
* the output has settled at every corner.
alter vpd dc = bench_vdd
let edge = vector(6)
let edge[0] = 0
let edge[1] = bench_vdd
let edge[2] = 2e-6
let edge[3] = bench_vdd
let edge[4] = 2.005e-6
let edge[5] = 0
alter @vpd[pwl] = edge
let tstep = bench_period / 40
save vsense#branch
option reltol=1e-4 method=gear
tran $&tstep 16u 0 $&tstep

let after = time gt 2e-6
let wake_min_ua = vecmin(i(vsense) * after + (1 - after)) * 1e6
let wake_max_ua = vecmax(i(vsense) * after - (1 - after)) * 1e6
echo "swing_wake_min_ua = $&wake_min_ua"
echo "swing_wake_max_ua = $&wake_max_ua"
.endc
.end
