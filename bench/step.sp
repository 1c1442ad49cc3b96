step: small input step with fast edges, to show that the loop settles
.include fixture.spice
.include ../circuit/elastic_ohm.spice

* A 10 mV step with 0.1 ns edges excites every pole of the loop, so a
* badly damped pair shows as ringing on vg and on the output current.
Vinput vin_drive 0 dc {vin_dc} pwl(0 {vin_dc} 20n {vin_dc} 20.1n {vin_dc + 0.01})
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
* Steps of 0.01 ns gave settling times within 0.015 ns of these.
option method=gear
tran 0.02n 120n 0 0.02n
meas tran iout_before avg v(iout) from=10n to=20n
meas tran iout_after avg v(iout) from=100n to=120n
meas tran vg_before avg v(xdut.vg) from=10n to=20n
let band = 0.01 * abs(iout_after - iout_before)
let deviation = abs(v(iout) - iout_after)
let vg_deviation = abs(v(xdut.vg) - vg_before)
meas tran vg_peak max vg_deviation from=20n to=120n
meas tran vg_late max vg_deviation from=60n to=120n

* settling time: the last moment outside the 1% band
let n = length(time)
let k = n - 1
let last = 20.1e-9
while k > 0
  if deviation[k] > band
    let last = time[k]
    break
  end
  let k = k - 1
end
let settle_ns = (last - 20.1e-9) * 1e9
let vg_peak_mv = vg_peak * 1e3
let vg_late_mv = vg_late * 1e3
echo "settle_ns = $&settle_ns"
echo "vg_peak_mv = $&vg_peak_mv"
echo "vg_late_mv = $&vg_late_mv"
.endc
.end
