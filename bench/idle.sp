idle: output current at VIN = VREF and its sensitivity to VDD
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vref}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vref = {vref}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vref
op

* CONVERGENCE CHECK
* A failed operating point falls back to a short transient, which leaves the
* sink-gate filter uncharged. A true operating point has no current in the
* filter and vg at vref.
let filter_drop = abs(v(xdut.xs.nsink) - v(ibias))
let vg_error = abs(v(xdut.vg) - bench_vref)
if filter_drop > 1e-4
  echo "idle: no DC operating point, the sink-gate filter still carries current"
  quit 1
end
if vg_error > 5e-3
  echo "idle: no DC operating point, vg is off vref"
  quit 1
end
let idle_ma = i(vsense) * 1e3
echo "idle_ma = $&idle_ma"

* SUPPLY SENSITIVITY
* The output current per volt of VDD is referred to the input over 0.5 mS.
alter @vsupply[acmag] = 1
ac lin 1 1 1
let sensitivity = mag(i(vsense) / v(vdd)) / 0.5e-3
let vdd_dc_db = db(sensitivity)
echo "vdd_dc_db = $&vdd_dc_db"
ac lin 1 1e6 1e6
let sensitivity = mag(i(vsense) / v(vdd)) / 0.5e-3
let vdd_1mhz_db = db(sensitivity)
echo "vdd_1mhz_db = $&vdd_1mhz_db"
.endc
.end
