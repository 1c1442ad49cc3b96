ac: output current over the voltage at the vin pin
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc} ac 1
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
ac dec 50 1e4 3e10
let transconductance = mag(v(iout)) / mag(v(vin))
meas ac gm_low find transconductance at=1e5
let edge = gm_low / sqrt(2)
meas ac bandwidth when transconductance = edge fall=1
let bw_mhz = bandwidth / 1e6
let peak = vecmax(transconductance) / gm_low
let peaking_db = 20 * log10(peak)
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
