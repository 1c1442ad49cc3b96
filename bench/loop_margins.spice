.control
* MARGINS OVER EVERY CROSSING
* magdb and phase of the loop gain come from the deck that includes this file.
* Every unity crossing gives a phase margin and every -180 degree crossing
* a gain margin; the smallest of each is printed, so that a loop gain that
* rises back over unity above the first crossing is not missed.
let n = length(magdb)
let k = 1
let pm = 1000
let gm = 1000
let fu = 0
let crossings = 0
while k < n
  let a = magdb[k-1]
  let b = magdb[k]
  if (a >= 0 and b < 0) or (a < 0 and b >= 0)
    let share = a / (a - b)
    let margin = 180 + phase[k-1] + share * (phase[k] - phase[k-1])
    if margin < pm
      let pm = margin
    end
    if crossings = 0
      let fu = frequency[k-1] + share * (frequency[k] - frequency[k-1])
    end
    let crossings = crossings + 1
  end
  let p = phase[k-1] + 180
  let q = phase[k] + 180
  if (p > 0 and q <= 0) or (p <= 0 and q > 0)
    let share = p / (p - q)
    let g = -(a + share * (b - a))
    if g < gm
      let gm = g
    end
  end
  let k = k + 1
end
if crossings = 0
  echo "no unity crossing in the sweep"
  quit 1
end
if gm > 999
  * no -180 degree crossing: the margin is at least that at the sweep's end
  let gm = -magdb[n-1]
end
let pm_deg = real(pm)
let fu_mhz = real(fu) / 1e6
let gm_db = real(gm)
meas ac dc_gain_db find magdb at=1e3
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
echo "gm_db = $&gm_db"
echo "unity_crossings = $&crossings"
.endc
