thd: output current harmonics for a sine at the vin pin
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc} sin({vin_dc} {vin_pp / 2} {fin})
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_period = {1 / fin}
.csparam bench_fin = {fin}

.include trim_at_corner.spice

.control
* Two periods settle, and fourier reads the third. At 1000 points a period
* the figures agree with 2000 points and four periods to 0.001 dB at three
* corners.
set fourgridsize = 4096
let tstep = bench_period / 1000
let tstop = 3 * bench_period
let tsave = 1.5 * bench_period
option method=gear
tran $&tstep $&tstop $&tsave $&tstep
fourier $&bench_fin v(iout) v(vin)
let thd_db = 20 * log10(thd11 / 100)
let thd_vin_db = 20 * log10(thd12 / 100)
echo "thd_db = $&thd_db"
echo "thd_vin_db = $&thd_vin_db"
.endc
.end
