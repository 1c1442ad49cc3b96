loop: loop gain broken at the vgs sense pin of the core
.include fixture.spice
.include ../circuit/elastic_ohm.spice

Vinput vin_drive 0 dc {vin_dc}
Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vgs elastic_ohm_vgs
.include start_vgs.spice
.csparam bench_vin_dc = {vin_dc}

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for
* ac, while the capacitor carries the test signal onto the sense pin.
Lbreak vg vgs 1e6
Cbreak vgs vtest 1e3
Vtest vtest 0 dc 0 ac 1

.include trim_at_corner.spice

.control
alter vinput dc = bench_vin_dc
ac dec 100 1e3 2e10
let loopgain = -v(vg) / v(vgs)
let magdb = db(loopgain)
let phase = cph(loopgain) * 180 / pi

.endc

.include loop_margins.spice
.end
