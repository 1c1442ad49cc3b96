pd_static: VDD current and pin leakage in power-down, with IBIAS on
.include fixture.spice
.include ../circuit/elastic_ohm.spice

* The macro's VDD pin has its own ammeter. The bench's IBIAS source and its
* 10 MOhm stay on the bench rail, because IBIAS comes from another block.
Vinput vin_drive 0 dc {vin_dc}
Vpin vdd vdd_pin 0
Xdut vdd_pin 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}
.csparam bench_vdd = {vdd}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
alter vpd dc = bench_vdd
op

* POWER-DOWN CHECK
* The sink gate and the common-gate gate must sit at vss, or the operating
* point is not the power-down one.
let nsink_v = v(xdut.xs.nsink)
let gate_v = v(xdut.xs.xc.v3)
if nsink_v > 0.05
  echo "pd_static: the sink gate is at $&nsink_v V in power-down"
  quit 1
end
if gate_v > 0.05
  echo "pd_static: the common-gate gate is at $&gate_v V in power-down"
  quit 1
end

let idd_na = i(vpin) * 1e9
let out_na = i(vsense) * 1e9
let vin_na = -i(vinput) * 1e9
let leak_na = abs(out_na)
if abs(vin_na) > leak_na
  let leak_na = abs(vin_na)
end
echo "pd_idd_na = $&idd_na"
echo "pd_out_na = $&out_na"
echo "pd_vin_na = $&vin_na"
echo "pd_leak_na = $&leak_na"
.endc
.end
