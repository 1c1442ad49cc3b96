drift attempt: res_xhigh_po segment in series in every res_high_po unit
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* UNITS
.subckt plain_unit a b vss
Xhigh a b vss sky130_fd_pr__res_high_po_1p41 l=42.215
.ends plain_unit

* The xhigh segment is sized for the high_po rise to cancel at both ends of
* -40 to 85 C, not for a zero slope at 27 C, because the two tc2 add.
.subckt pair_unit a b vss
Xhigh a mid vss sky130_fd_pr__res_high_po_1p41 l=30.93
Xxhigh mid b vss sky130_fd_pr__res_xhigh_po_1p41 l=1.688
.ends pair_unit

* INPUT AND VIRTUAL GROUNDS
Vin vin 0 dc 1.5 sin(1.0 0.5 1meg)
Vplain vg_plain 0 0.5
Vpair vg_pair 0 0.5

* 2 KOHM, FIVE UNITS EACH
Xplain1 vin vg_plain 0 plain_unit
Xplain2 vin vg_plain 0 plain_unit
Xplain3 vin vg_plain 0 plain_unit
Xplain4 vin vg_plain 0 plain_unit
Xplain5 vin vg_plain 0 plain_unit
Xpair1 vin vg_pair 0 pair_unit
Xpair2 vin vg_pair 0 pair_unit
Xpair3 vin vg_pair 0 pair_unit
Xpair4 vin vg_pair 0 pair_unit
Xpair5 vin vg_pair 0 pair_unit

.control
set num_threads=1

* OVER TEMPERATURE, 1 V ACROSS
* Index 67 of the sweep is 27 C, where the code is trimmed.
dc temp -40 85 1
let r_plain = 1 / i(vplain)
let r_pair = 1 / i(vpair)
let plain_change = r_plain[67] / r_plain - 1
let pair_change = r_pair[67] / r_pair - 1
let plain_r_m40 = r_plain[0]
let plain_r_27 = r_plain[67]
let plain_r_85 = r_plain[125]
let plain_drift = 100 * vecmax(abs(plain_change))
let pair_r_m40 = r_pair[0]
let pair_r_27 = r_pair[67]
let pair_r_85 = r_pair[125]
let pair_gm_m40 = 100 * pair_change[0]
let pair_gm_85 = 100 * pair_change[125]
let pair_drift = 100 * vecmax(abs(pair_change))
echo "plain_r_m40_ohm = $&plain_r_m40"
echo "plain_r_27_ohm = $&plain_r_27"
echo "plain_r_85_ohm = $&plain_r_85"
echo "plain_drift_pct = $&plain_drift"
echo "pair_r_m40_ohm = $&pair_r_m40"
echo "pair_r_27_ohm = $&pair_r_27"
echo "pair_r_85_ohm = $&pair_r_85"
echo "pair_gm_change_m40_pct = $&pair_gm_m40"
echo "pair_gm_change_85_pct = $&pair_gm_85"
echo "pair_drift_pct = $&pair_drift"

* XHIGH SEGMENT OF ONE UNIT
let r_segment = (v(xpair1.mid) - 0.5) / (i(vpair) / 5)
let segment_r_m40 = r_segment[0]
let segment_r_27 = r_segment[67]
let segment_r_85 = r_segment[125]
let segment_tc = 1e6 * (r_segment[125] - r_segment[0]) / (125 * r_segment[67])
echo "xhigh_r_m40_ohm = $&segment_r_m40"
echo "xhigh_r_27_ohm = $&segment_r_27"
echo "xhigh_r_85_ohm = $&segment_r_85"
echo "xhigh_mean_tc_ppm = $&segment_tc"

* OVER THE SIGNAL, 27 C
* Chord resistance at 0.025 mA against 0.5 mA.
option temp=27
dc vin 0.55 1.5 0.95
let plain_linearity = 1e6 * ((1.0 / i(vplain)[1]) / (0.05 / i(vplain)[0]) - 1)
let pair_linearity = 1e6 * ((1.0 / i(vpair)[1]) / (0.05 / i(vpair)[0]) - 1)
echo "plain_r_change_ppm = $&plain_linearity"
echo "pair_r_change_ppm = $&pair_linearity"

* THD AT 1 MHZ, 1 VPP
tran 1n 3u 0 1n
fourier 1meg i(vplain) i(vpair)
let plain_thd_db = 20 * log10(thd11 / 100)
let pair_thd_db = 20 * log10(thd12 / 100)
echo "plain_thd_db = $&plain_thd_db"
echo "pair_thd_db = $&pair_thd_db"
.endc
.end
