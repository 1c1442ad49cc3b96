rin_steps: conductance step of each trim bit, eo_rin alone
* The virtual ground is an ideal source at VREF, and the trim pins are
* driven to the corner's supply or to ground, as the macro's trim drivers do.
Vin vin 0 dc 1.5
Vvg vg 0 dc {vref}
Vt0 trim0 0 dc 0
Vt1 trim1 0 dc 0
Vt2 trim2 0 dc 0
Vt3 trim3 0 dc 0
Vt4 trim4 0 dc 0
Xrin vin vg trim0 trim1 trim2 trim3 trim4 0 eo_rin
.csparam bench_vdd = {vdd}

.control
* CONDUCTANCE AT EACH CODE
* Slope of the resistor current between 0.7 and 1.5 V at the input, the
* macro's input range about VREF, at codes 0, each bit alone, and 31.
let codes = vector(7)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let g = vector(7)
let k = 0
while k < 7
  let code = codes[k]
  let bit = 0
  while bit < 5
    let level = bench_vdd * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  dc vin 0.7 1.5 0.8
  let g[k] = (i(vvg)[1] - i(vvg)[0]) / 0.8
  destroy dc1
  let k = k + 1
end

* STEPS AGAINST BINARY WEIGHTS
* The LSB is the end-point step, a 31st of the range from code 0 to 31.
let lsb = (g[6] - g[0]) / 31
let bit0_step_error_lsb = (g[1] - g[0]) / lsb - 1
echo "bit0_step_error_lsb = $&bit0_step_error_lsb"
let bit1_step_error_lsb = (g[2] - g[0]) / lsb - 2
echo "bit1_step_error_lsb = $&bit1_step_error_lsb"
let bit2_step_error_lsb = (g[3] - g[0]) / lsb - 4
echo "bit2_step_error_lsb = $&bit2_step_error_lsb"
let bit3_step_error_lsb = (g[4] - g[0]) / lsb - 8
echo "bit3_step_error_lsb = $&bit3_step_error_lsb"
let bit4_step_error_lsb = (g[5] - g[0]) / lsb - 16
echo "bit4_step_error_lsb = $&bit4_step_error_lsb"
let errors = abs(vector(5))
let errors[0] = abs(bit0_step_error_lsb)
let errors[1] = abs(bit1_step_error_lsb)
let errors[2] = abs(bit2_step_error_lsb)
let errors[3] = abs(bit3_step_error_lsb)
let errors[4] = abs(bit4_step_error_lsb)
let step_error_lsb = vecmax(errors)
let lsb_us = lsb * 1e6
let g0_ms = g[0] * 1e3
let g31_ms = g[6] * 1e3
echo "lsb_us = $&lsb_us"
echo "g_code0_ms = $&g0_ms"
echo "g_code31_ms = $&g31_ms"
echo "step_error_lsb = $&step_error_lsb"
.endc
.end
