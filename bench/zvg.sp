zvg: virtual-ground impedance at 1 MHz from a current injected into vg
.include fixture.spice
.include ../circuit/eo_core.spice

* The blocks of elastic_ohm are placed here one by one, so that the bench
* can reach vg.
Vinput vin_drive 0 dc {vin_dc}
Xcore vdd 0 vg vg vref out pb pbf nb nsink ibias eo_core
Xbias vdd 0 ibias pb pbf nb nsink eo_bias
Xrin vin vg trim0 trim1 trim2 trim3 trim4 0 eo_rin
Cw_vg vg 0 20f
Cw_pb pb 0 15f
Cw_pbf pbf 0 15f
Cw_nb nb 0 15f
Cw_nsink nsink 0 15f
Cw_ibias ibias 0 15f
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
