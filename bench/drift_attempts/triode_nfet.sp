drift attempt: nfet_01v8 in triode in series at the virtual-ground end
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* GATE BIAS
* The gate sits 0.78 V above vg, just above threshold with the body at vss,
* where the fall of VT outweighs the fall of mobility. 1.28 V is the best
* fixed gate voltage of a scan from 0.8 to 1.8 V in 20 mV steps at tt.
Vgate gate 0 1.28

* INPUT AND VIRTUAL GROUNDS
Vin vin 0 dc 1.5 ac 1 sin(1.0 0.5 1meg)
Vplain vg_plain 0 0.5
Vtriode vg_triode 0 0.5

* 2 KOHM, FIVE RES_HIGH_PO UNITS
Xplain1 vin vg_plain 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xplain2 vin vg_plain 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xplain3 vin vg_plain 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xplain4 vin vg_plain 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xplain5 vin vg_plain 0 sky130_fd_pr__res_high_po_1p41 l=42.215

* 1746 OHM OF RES_HIGH_PO AND ABOUT 250 OHM OF CHANNEL
Xshort1 vin drain 0 sky130_fd_pr__res_high_po_1p41 l=36.83
Xshort2 vin drain 0 sky130_fd_pr__res_high_po_1p41 l=36.83
Xshort3 vin drain 0 sky130_fd_pr__res_high_po_1p41 l=36.83
Xshort4 vin drain 0 sky130_fd_pr__res_high_po_1p41 l=36.83
Xshort5 vin drain 0 sky130_fd_pr__res_high_po_1p41 l=36.83
Xtriode drain gate vg_triode 0 sky130_fd_pr__nfet_01v8 w=175 l=1 nf=17

* OUTPUT CURRENT AS A VOLTAGE FOR NOISE
Htriode sense_triode 0 Vtriode 1

.control
set num_threads=1

* OVER TEMPERATURE, 10 MV AND 1 V ACROSS
* Index 67 of each sweep is 27 C, where the code is trimmed.
alter vin dc = 0.51
dc temp -40 85 1
let r_small = 0.01 / i(vtriode)
let small_change = r_small[67] / r_small - 1
let small_r_m40 = r_small[0]
let small_r_27 = r_small[67]
let small_r_85 = r_small[125]
let small_drift = 100 * vecmax(abs(small_change))
echo "triode_10mv_r_m40_ohm = $&small_r_m40"
echo "triode_10mv_r_27_ohm = $&small_r_27"
echo "triode_10mv_r_85_ohm = $&small_r_85"
echo "triode_10mv_drift_pct = $&small_drift"

alter vin dc = 1.5
dc temp -40 85 1
let r_plain = 1 / i(vplain)
let r_full = 1 / i(vtriode)
let plain_change = r_plain[67] / r_plain - 1
let full_change = r_full[67] / r_full - 1
let plain_drift = 100 * vecmax(abs(plain_change))
let full_r_m40 = r_full[0]
let full_r_27 = r_full[67]
let full_r_85 = r_full[125]
let full_drift = 100 * vecmax(abs(full_change))
echo "plain_drift_pct = $&plain_drift"
echo "triode_r_m40_ohm = $&full_r_m40"
echo "triode_r_27_ohm = $&full_r_27"
echo "triode_r_85_ohm = $&full_r_85"
echo "triode_drift_pct = $&full_drift"

* OVER THE SIGNAL, 27 C
* Chord resistance at 0.025 mA against 0.5 mA.
option temp=27
dc vin 0.55 1.5 0.95
let plain_linearity = 1e6 * ((1.0 / i(vplain)[1]) / (0.05 / i(vplain)[0]) - 1)
let triode_linearity = 1e6 * ((1.0 / i(vtriode)[1]) / (0.05 / i(vtriode)[0]) - 1)
let triode_vds_max = v(drain)[1] - 0.5
echo "plain_r_change_ppm = $&plain_linearity"
echo "triode_r_change_ppm = $&triode_linearity"
echo "triode_vds_max_v = $&triode_vds_max"

* THD AT 1 MHZ, 1 VPP
tran 1n 3u 0 1n
fourier 1meg i(vplain) i(vtriode)
let plain_thd_db = 20 * log10(thd11 / 100)
let triode_thd_db = 20 * log10(thd12 / 100)
echo "plain_thd_db = $&plain_thd_db"
echo "triode_thd_db = $&triode_thd_db"

* NOISE AT 1.0 V, REFERRED TO THE INPUT OVER 0.5 MS
* res_high_po_1p41 is behavioural in the kit's ngspice library and has no
* noise there, so this is the channel's own. noise leaves the integrated
* plot current, so the spectrum is one plot back.
alter vin dc = 1.0
noise v(sense_triode) vin lin 2 10k 1meg
setplot previous
let triode_10k = onoise_spectrum[0] / 0.5e-3 * 1e9
let triode_1meg = onoise_spectrum[1] / 0.5e-3 * 1e9
echo "triode_noise_10k_nv = $&triode_10k"
echo "triode_noise_1meg_nv = $&triode_1meg"
.endc
.end
