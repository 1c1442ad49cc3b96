noise: output current noise at 1 MHz, referred to the input over 0.5 mS
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc} ac 1
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd elastic_ohm
.include start.spice
.csparam bench_vin_dc = {vin_dc}

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
noise v(iout) vinput lin 1 1e6 1e6 1
let vn_in_nv = onoise_spectrum / 0.5e-3 * 1e9
echo "vn_in_nv = $&vn_in_nv"

* Device contributions go to a file that the post step ranks, because
* printed as name = value they would read as figures.
print all > noise_contributions.txt
.endc
.end
