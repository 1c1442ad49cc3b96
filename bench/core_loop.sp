core_loop: loop gain of the core alone, broken at its vgs sense pin
.include fixture.spice

Vinput vin_drive 0 dc {vin_dc}
Xcore vdd 0 vg vgs vref out pb pbf nb nsink ibias pd eo_core
.csparam bench_vin_dc = {vin_dc}

* INPUT RESISTOR
* Five 10 kOhm units in parallel, 2 kOhm at tt and 27 C.
XR1 vin vg 0 sky130_fd_pr__res_high_po_1p41 l=42.215
XR2 vin vg 0 sky130_fd_pr__res_high_po_1p41 l=42.215
XR3 vin vg 0 sky130_fd_pr__res_high_po_1p41 l=42.215
XR4 vin vg 0 sky130_fd_pr__res_high_po_1p41 l=42.215
XR5 vin vg 0 sky130_fd_pr__res_high_po_1p41 l=42.215

* BENCH BIAS
* IBIAS of the fixture feeds the replica inside the core. The other lines
* come from 10 uA into one diode unit each, and the sink gate from the
* replica through a bench filter.
Ipb pb 0 10u
XDpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ipbf pbf 0 10u
XDpbf pbf pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Inb vdd nb 10u
XDnb nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Rfilter ibias nsink 1.2meg noisy=0
Cfilter nsink 0 25p

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for
* ac, while the capacitor carries the test signal onto the sense pin.
Lbreak vg vgs 1e6
Cbreak vgs vtest 1e3
Vtest vtest 0 dc 0 ac 1

.control
alter vinput dc = bench_vin_dc
ac dec 100 1e3 2e10
let loopgain = -v(vg) / v(vgs)
let magdb = db(loopgain)
let phase = cph(loopgain) * 180 / pi
.endc

.include loop_margins.spice
.end
