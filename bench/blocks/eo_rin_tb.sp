eo_rin block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/eo_rin.spice
.temp 27

* SOURCES
Vin vin 0 0.7
Vhigh high 0 1.8
Vlow low 0 0

* ONE COPY PER CODE
* Each copy has its own ideal virtual ground, so its current is read from that source.
Vvg0 vg0 0 0.5
Rt0_0 low t0_0 1k
Rt0_1 low t0_1 1k
Rt0_2 low t0_2 1k
Rt0_3 low t0_3 1k
Rt0_4 low t0_4 1k
X0 vin vg0 t0_0 t0_1 t0_2 t0_3 t0_4 0 eo_rin

Vvg15 vg15 0 0.5
Rt15_0 high t15_0 1k
Rt15_1 high t15_1 1k
Rt15_2 high t15_2 1k
Rt15_3 high t15_3 1k
Rt15_4 low t15_4 1k
X15 vin vg15 t15_0 t15_1 t15_2 t15_3 t15_4 0 eo_rin

Vvg31 vg31 0 0.5
Rt31_0 high t31_0 1k
Rt31_1 high t31_1 1k
Rt31_2 high t31_2 1k
Rt31_3 high t31_3 1k
Rt31_4 high t31_4 1k
X31 vin vg31 t31_0 t31_1 t31_2 t31_3 t31_4 0 eo_rin

Vvg1 vg1 0 0.5
Rt1_0 high t1_0 1k
Rt1_1 low t1_1 1k
Rt1_2 low t1_2 1k
Rt1_3 low t1_3 1k
Rt1_4 low t1_4 1k
X1 vin vg1 t1_0 t1_1 t1_2 t1_3 t1_4 0 eo_rin

Vvg2 vg2 0 0.5
Rt2_0 low t2_0 1k
Rt2_1 high t2_1 1k
Rt2_2 low t2_2 1k
Rt2_3 low t2_3 1k
Rt2_4 low t2_4 1k
X2 vin vg2 t2_0 t2_1 t2_2 t2_3 t2_4 0 eo_rin

Vvg4 vg4 0 0.5
Rt4_0 low t4_0 1k
Rt4_1 low t4_1 1k
Rt4_2 high t4_2 1k
Rt4_3 low t4_3 1k
Rt4_4 low t4_4 1k
X4 vin vg4 t4_0 t4_1 t4_2 t4_3 t4_4 0 eo_rin

Vvg8 vg8 0 0.5
Rt8_0 low t8_0 1k
Rt8_1 low t8_1 1k
Rt8_2 low t8_2 1k
Rt8_3 high t8_3 1k
Rt8_4 low t8_4 1k
X8 vin vg8 t8_0 t8_1 t8_2 t8_3 t8_4 0 eo_rin

Vvg16 vg16 0 0.5
Rt16_0 low t16_0 1k
Rt16_1 low t16_1 1k
Rt16_2 low t16_2 1k
Rt16_3 low t16_3 1k
Rt16_4 high t16_4 1k
X16 vin vg16 t16_0 t16_1 t16_2 t16_3 t16_4 0 eo_rin

.control
set num_threads=1
dc vin 0.7 1.5 0.8

* CONDUCTANCE PER CODE
let g0 = (i(vvg0)[1] - i(vvg0)[0]) / 0.8
let g15 = (i(vvg15)[1] - i(vvg15)[0]) / 0.8
let g31 = (i(vvg31)[1] - i(vvg31)[0]) / 0.8
let g1 = (i(vvg1)[1] - i(vvg1)[0]) / 0.8
let g2 = (i(vvg2)[1] - i(vvg2)[0]) / 0.8
let g4 = (i(vvg4)[1] - i(vvg4)[0]) / 0.8
let g8 = (i(vvg8)[1] - i(vvg8)[0]) / 0.8
let g16 = (i(vvg16)[1] - i(vvg16)[0]) / 0.8
let gcode0_ms = 1e3 * g0
let gcode15_ms = 1e3 * g15
let gcode31_ms = 1e3 * g31
echo "g_code0_ms = $&gcode0_ms"
echo "g_code15_ms = $&gcode15_ms"
echo "g_code31_ms = $&gcode31_ms"

* LEGS AGAINST BINARY WEIGHTS
let lsb = 6.25e-6
let leg0_us = 1e6 * (g1 - g0)
let leg0_ratio = (g1 - g0) / (1 * lsb)
let leg1_us = 1e6 * (g2 - g0)
let leg1_ratio = (g2 - g0) / (2 * lsb)
let leg2_us = 1e6 * (g4 - g0)
let leg2_ratio = (g4 - g0) / (4 * lsb)
let leg3_us = 1e6 * (g8 - g0)
let leg3_ratio = (g8 - g0) / (8 * lsb)
let leg4_us = 1e6 * (g16 - g0)
let leg4_ratio = (g16 - g0) / (16 * lsb)
echo "g_leg0_us = $&leg0_us"
echo "g_leg1_us = $&leg1_us"
echo "g_leg2_us = $&leg2_us"
echo "g_leg3_us = $&leg3_us"
echo "g_leg4_us = $&leg4_us"
echo "leg0_weight_ratio = $&leg0_ratio"
echo "leg1_weight_ratio = $&leg1_ratio"
echo "leg2_weight_ratio = $&leg2_ratio"
echo "leg3_weight_ratio = $&leg3_ratio"
echo "leg4_weight_ratio = $&leg4_ratio"

* SWITCH AGAINST LEG, CODE 31 AT 1.5 V
let switch0_pct = 100 * (v(x31.sw0)[1] - 0.5) / (1.5 - v(x31.sw0)[1])
let switch1_pct = 100 * (v(x31.sw1)[1] - 0.5) / (1.5 - v(x31.sw1)[1])
let switch2_pct = 100 * (v(x31.sw2)[1] - 0.5) / (1.5 - v(x31.sw2)[1])
let switch3_pct = 100 * (v(x31.sw3)[1] - 0.5) / (1.5 - v(x31.sw3)[1])
let switch4_pct = 100 * (v(x31.sw4)[1] - 0.5) / (1.5 - v(x31.sw4)[1])
echo "switch0_to_leg_pct = $&switch0_pct"
echo "switch1_to_leg_pct = $&switch1_pct"
echo "switch2_to_leg_pct = $&switch2_pct"
echo "switch3_to_leg_pct = $&switch3_pct"
echo "switch4_to_leg_pct = $&switch4_pct"
.endc
.end
