supply: VDD current after a power-up ramp, with the input and reference present
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}
.csparam bench_vref = {vref}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc

* POWER-UP RAMP
* VDD rises over 10 us from zero, and the trim pins follow it. The sink
* gate filter settles over several of its time constants, so the current
* is read 250 us later.
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 10e-6
let ramp[3] = bench_vdd
alter @vsupply[pwl] = ramp
option method=gear
tran 50n 300u 0 50n
meas tran idd_early avg i(vsupply) from=250u to=260u
meas tran idd avg i(vsupply) from=290u to=300u
meas tran vg_end avg v(xdut.vg) from=290u to=300u
meas tran iout_end avg v(iout) from=290u to=300u
let idd_ma = -idd * 1e3
let idd_drift_pct = abs(idd - idd_early) / abs(idd) * 100
let vg_error_mv = abs(vg_end - bench_vref) * 1e3
let iout_ma = iout_end * 1e3
echo "idd_ma = $&idd_ma"
echo "idd_drift_pct = $&idd_drift_pct"
echo "vg_error_mv = $&vg_error_mv"
echo "iout_ma = $&iout_ma"
.endc
.end
