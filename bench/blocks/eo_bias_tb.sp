eo_bias block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/eo_bias.spice
.include ../../circuit/eo_output.spice
.temp 27

* SUPPLY AND REFERENCE
Vdd vdd 0 dc 1.8 pwl(0 0 10u 1.8)
Vmeas vdd vdd_bias 0 ; eo_bias supply current
Ibias vdd ibias dc 10u ac 1 pwl(0 0 10u 10u) ; ramps with VDD
Rbias vdd ibias 10meg noisy=0
Emid mid 0 vdd 0 0.5 ; load drains at mid-supply

Vpd pd 0 0 ; power-down pin, low
X1 vdd_bias 0 ibias pb pbf nb nsink pd pdc eo_bias

* BIAS LINE LOADS
XLPB mid pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; 5 pb units
XLPBF mid pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 ; 16 pbf units
XLNB mid nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=480 l=2 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38 ; 60 nb units

* MIRROR TEST UNITS
XTPB tpb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Vtpb tpb mid 0
XTPBF tpbf pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Vtpbf tpbf mid 0
XTNB tnb nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Vtnb mid tnb 0

* SINK AND REPLICA
* eo_output holds the replica that takes the bias current, so the block is
* placed whole, with its common-gate gate held and vg at the virtual ground.
Vsd vg 0 0.5 ; virtual ground level
Vgate gate 0 0 ; common-gate device held off, so Vsd carries the sink alone
Vout out 0 0.9
Xout out vg gate nsink ibias 0 pdc eo_output

.control
set num_threads=1

* OPERATING POINT
op
let v_pb = v(pb)
let v_pbf = v(pbf)
let v_nb = v(nb)
let v_nsink = v(nsink)
let i_pb_unit = 1e6 * i(vtpb)
let i_pbf_unit = 1e6 * i(vtpbf)
let i_nb_unit = 1e6 * i(vtnb)
let i_sink = -1e3 * i(vsd)
let i_bias = 1e6 * i(vmeas)
let c_filter = 1e12 * @m.x1.xcf.msky130_fd_pr__nfet_01v8_lvt[cgg]
set pb_v = $&v_pb
set pbf_v = $&v_pbf
set nb_v = $&v_nb
set nsink_v = $&v_nsink
set pb_unit_ua = $&i_pb_unit
set pbf_unit_ua = $&i_pbf_unit
set nb_unit_ua = $&i_nb_unit
set sink_ma = $&i_sink
set bias_supply_ua = $&i_bias
set filter_cap_pf = $&c_filter

* NSINK NOISE AT 1 MHZ
noise v(nsink) ibias lin 1 1meg 1meg
setplot noise1
let vn_nsink = 1e9 * onoise_spectrum
set nsink_noise_nv = $&vn_nsink

* FILTER CORNER
ac dec 50 100 10meg
let filter_gain = mag(v(nsink) / v(ibias))
meas ac f_corner when filter_gain=0.70711 fall=1
let f_corner_khz = 1e-3 * f_corner
set filter_corner_khz = $&f_corner_khz

* START-UP, VDD RAMP OVER 10 US
option method=gear
tran 0.2u 500u
let v_final = v(nsink)[length(v(nsink)) - 1]
let error = abs(v(nsink) / v_final - 1)
meas tran t_settle when error=0.01 cross=last
let settle_us = 1e6 * t_settle
set nsink_settle_us = $&settle_us

* POWER-DOWN
* The bias current stays on and is drawn from the bench rail, so vmeas
* carries the leakage of the bias block alone.
alter vpd dc = 1.8
op
let v_pd_pb = v(pb)
let v_pd_nb = v(nb)
let v_pd_nsink = v(nsink)
let i_pd_bias = 1e9 * i(vmeas)
set pd_pb_v = $&v_pd_pb
set pd_nb_v = $&v_pd_nb
set pd_nsink_v = $&v_pd_nsink
set pd_bias_supply_na = $&i_pd_bias

* FIGURES
echo "pb_v = $pb_v"
echo "pbf_v = $pbf_v"
echo "nb_v = $nb_v"
echo "nsink_v = $nsink_v"
echo "pb_unit_ua = $pb_unit_ua"
echo "pbf_unit_ua = $pbf_unit_ua"
echo "nb_unit_ua = $nb_unit_ua"
echo "sink_ma = $sink_ma"
echo "bias_supply_ua = $bias_supply_ua"
echo "filter_cap_pf = $filter_cap_pf"
echo "nsink_noise_nv = $nsink_noise_nv"
echo "filter_corner_khz = $filter_corner_khz"
echo "nsink_settle_us = $nsink_settle_us"
echo "pd_pb_v = $pd_pb_v"
echo "pd_nb_v = $pd_nb_v"
echo "pd_nsink_v = $pd_nsink_v"
echo "pd_bias_supply_na = $pd_bias_supply_na"
.endc
.end
