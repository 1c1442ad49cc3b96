op: operating point of every transistor, trimmed at the corner
.include fixture.spice
.include ../circuit/elastic_ohm.spice

* A one-letter instance keeps the device paths short, because ngspice
* cuts the names in its device listing at 20 characters.
Vinput vin_drive 0 dc {vin_dc}
Xd vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
op
show m : vds vdsat id gm > op_devices.txt
let vg_v = v(xd.vg)
let v3_v = v(xd.xs.xc.v3)
let out_v = v(out)
echo "vg_v = $&vg_v"
echo "v3_v = $&v3_v"
echo "out_v = $&out_v"
.endc
.end
