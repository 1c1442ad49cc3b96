drift attempt: res_xhigh_po leg in parallel with the res_high_po array
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* UNITS AND LEGS
.subckt unit a b vss
Xhigh a b vss sky130_fd_pr__res_high_po_1p41 l=42.215
.ends unit

.subckt string16 a b vss
X1 a n1 vss unit
X2 n1 n2 vss unit
X3 n2 n3 vss unit
X4 n3 n4 vss unit
X5 n4 n5 vss unit
X6 n5 n6 vss unit
X7 n6 n7 vss unit
X8 n7 n8 vss unit
X9 n8 n9 vss unit
X10 n9 n10 vss unit
X11 n10 n11 vss unit
X12 n11 n12 vss unit
X13 n12 n13 vss unit
X14 n13 n14 vss unit
X15 n14 n15 vss unit
X16 n15 b vss unit
.ends string16

* Main leg of three longer res_high_po units (11.03 kOhm each) and one
* res_xhigh_po of 7.80 kOhm, together 0.4 mS at 27 C like the four units
* they replace. The xhigh leg carries 25.6% of the conductance at code 15.
.subckt main_leg a b vss
Xhigh1 a b vss sky130_fd_pr__res_high_po_1p41 l=46.83
Xhigh2 a b vss sky130_fd_pr__res_high_po_1p41 l=46.83
Xhigh3 a b vss sky130_fd_pr__res_high_po_1p41 l=46.83
Xxhigh a b vss sky130_fd_pr__res_xhigh_po_1p41 l=5.332
.ends main_leg

* INPUT AND VIRTUAL GROUNDS
Vin vin 0 dc 1.5 sin(1.0 0.5 1meg)
Vcode0 vg0 0 0.5
Vcode15 vg15 0 0.5
Vcode31 vg31 0 0.5

* ARRAY AT THREE CODES
* The string and the legs switched in are whole units in series or in
* parallel, so each code is its own count of units. The switches are left out.
Xmain0 vin vg0 0 main_leg
Xtrim0 vin vg0 0 string16

Xmain15 vin vg15 0 main_leg
Xtrim15 vin vg15 0 unit

Xmain31 vin vg31 0 main_leg
Xtrim31a vin vg31 0 unit
Xtrim31b vin vg31 0 unit

.control
set num_threads=1

* OVER TEMPERATURE, 1 V ACROSS
* Index 67 of the sweep is 27 C, where the code is trimmed.
dc temp -40 85 1
let r0 = 1 / i(vcode0)
let r15 = 1 / i(vcode15)
let r31 = 1 / i(vcode31)
let change0 = r0[67] / r0 - 1
let change15 = r15[67] / r15 - 1
let change31 = r31[67] / r31 - 1
let code15_r_m40 = r15[0]
let code15_r_27 = r15[67]
let code15_r_85 = r15[125]
let code15_gm_m40 = 100 * change15[0]
let code15_gm_85 = 100 * change15[125]
let code0_drift = 100 * vecmax(abs(change0))
let code15_drift = 100 * vecmax(abs(change15))
let code31_drift = 100 * vecmax(abs(change31))
echo "code15_r_m40_ohm = $&code15_r_m40"
echo "code15_r_27_ohm = $&code15_r_27"
echo "code15_r_85_ohm = $&code15_r_85"
echo "code15_gm_change_m40_pct = $&code15_gm_m40"
echo "code15_gm_change_85_pct = $&code15_gm_85"
echo "code15_drift_pct = $&code15_drift"
echo "code0_drift_pct = $&code0_drift"
echo "code31_drift_pct = $&code31_drift"

* OVER THE SIGNAL, 27 C
* Chord resistance at 0.025 mA against 0.5 mA.
option temp=27
dc vin 0.55 1.5 0.95
let code15_linearity = 1e6 * ((1.0 / i(vcode15)[1]) / (0.05 / i(vcode15)[0]) - 1)
echo "code15_r_change_ppm = $&code15_linearity"

* THD AT 1 MHZ, 1 VPP
tran 1n 3u 0 1n
fourier 1meg i(vcode15)
let code15_thd_db = 20 * log10(thd11 / 100)
echo "code15_thd_db = $&code15_thd_db"
.endc
.end
