no_bias: pin currents with pd low and the IBIAS pin open
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc

* OPEN IBIAS
* The source and its 10 MOhm both leave the pin.
alter ibias dc = 0
alter ribias resistance = 1e15
op

let out_na = i(vsense) * 1e9
let vin_na = -i(vinput) * 1e9
let leak_na = abs(out_na)
if abs(vin_na) > leak_na
  let leak_na = abs(vin_na)
end
let gate_v = v(xdut.xs.xc.v3)
let nsink_v = v(xdut.xs.nsink)
echo "no_bias_out_na = $&out_na"
echo "no_bias_vin_na = $&vin_na"
echo "no_bias_leak_na = $&leak_na"
echo "no_bias_gate_v = $&gate_v"
echo "no_bias_nsink_v = $&nsink_v"
.endc
.end
