* Sets the trim pins to the code that the tester readings at this corner
* call for: output current at code 0 with 0.7 V and 1.5 V at Vinput, each
* taken against the voltage measured at the vin pin. The code follows the
* relation of the trim solver, round(80 r - 65) with r = 0.40625 mS / G0.

.control
set num_threads=1

* TESTER READINGS AT CODE 0
* Each reading is copied into the const plot at full precision, because a
* let vector lives in the plot of its own operating point.
alter vinput dc = 0.7
op
set trim_plot = $curplot
setplot const
let trim_vin_low = {$trim_plot}.v(vin)
let trim_iout_low = {$trim_plot}.i(vsense)
alter vinput dc = 1.5
op
set trim_plot = $curplot
setplot const
let trim_vin_high = {$trim_plot}.v(vin)
let trim_iout_high = {$trim_plot}.i(vsense)

* CODE AND PINS
let trim_g0 = (trim_iout_low - trim_iout_high) / (trim_vin_high - trim_vin_low)
let trim_ratio = 0.40625e-3 / trim_g0
* a part-per-billion allowance at the range ends, as in the solver
if trim_ratio < 0.8125 * (1 - 1e-9)
  echo "trim refused: resistance below the trimmable range"
  quit 1
end
if trim_ratio > 1.2 * (1 + 1e-9)
  echo "trim refused: resistance above the trimmable range"
  quit 1
end
if trim_iout_high < 0.1e-3
  echo "trim refused: the 1.5 V reading clipped"
  quit 1
end
let trim_code = floor(80 * trim_ratio - 65 + 0.5)
if trim_code > 31
  let trim_code = 31
end
if trim_code < 0
  let trim_code = 0
end
alter etrim4 gain = floor(trim_code / 16)
alter etrim3 gain = floor(trim_code / 8) - 2 * floor(trim_code / 16)
alter etrim2 gain = floor(trim_code / 4) - 2 * floor(trim_code / 8)
alter etrim1 gain = floor(trim_code / 2) - 2 * floor(trim_code / 4)
alter etrim0 gain = trim_code - 2 * floor(trim_code / 2)
echo "trim_code = $&trim_code"
echo "trim_ratio = $&trim_ratio"
.endc
