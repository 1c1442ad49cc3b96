zvg: virtual-ground impedance at 1 MHz from a current injected into vg
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vg elastic_ohm_vgs
.include start_vgs.spice
Iinject 0 vg dc 0 ac 1
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
ac dec 20 1e5 1e9
let impedance = mag(v(vg))
meas ac zvg_ohm find impedance at=1e6
meas ac z_at_10mhz find impedance at=1e7
let z_10mhz_ohm = z_at_10mhz
echo "zvg_ohm = $&zvg_ohm"
echo "z_10mhz_ohm = $&z_10mhz_ohm"
.endc
.end
