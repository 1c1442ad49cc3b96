recovery: input driven to VDD and to 0 V, then back to 1.0 V
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc} pwl(0 {vin_dc} 1u {vin_dc} 1.01u {vdd} 3u {vdd} 3.01u {vin_dc} 6u {vin_dc} 6.01u 0 8u 0 8.01u {vin_dc} 11u {vin_dc})
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
option method=gear
tran 1n 11u 0 2n
meas tran iout_rest avg v(iout) from=0.5u to=1u
let band = 0.01 * abs(iout_rest)
let deviation = abs(v(iout) - iout_rest)

* RECOVERY TIMES
* The last moment outside 1% of the resting current, counted from the start
* of the 10 ns edge back to the resting input. A recovery inside the edge is
* still found, where a window opened at the edge's end would find nothing.
meas tran high_back when deviation = band fall=last from=3u to=6u
meas tran low_back when deviation = band fall=last from=8u to=11u
let recover_high_ns = (high_back - 3e-6) * 1e9
let recover_low_ns = (low_back - 8e-6) * 1e9
echo "recover_high_ns = $&recover_high_ns"
echo "recover_low_ns = $&recover_low_ns"
.endc
.end
