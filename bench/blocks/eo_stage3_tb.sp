eo_stage3 block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/eo_stage3.spice
.include ../../circuit/eo_output.spice

* SUPPLIES
Vdd vdd 0 1.8
Vddb vddb 0 1.8
Vss vss 0 0

* BIAS UNITS
Ipbf pbf 0 10u
XMdp pbf pbf vddb vddb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Inb vddb nb 10u
XMdn nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* INPUT DRIVE
* The inductors close a slow loop that trims the differential input until the
* common-gate device carries itarget. Above a few microhertz the loop is open
* and the capacitors pass the AC drive.
.param vcm=0.6 itarget=0.45m
Vcm cm 0 {vcm}
Hsense isns 0 Vvg 1k
Vtarget itar 0 {itarget*1k}
Etrim trim 0 isns itar 100
Ep ep cm trim 0 0.5
En en cm trim 0 -0.5
Lp ep v2 1e9
Ln en v2r 1e9
Vacp acp 0 0 ac 0.5
Vacn acn 0 0 ac -0.5
Cp acp v2 1
Cn acn v2r 1

* LOAD
* Common-gate gate of eo_output plus a stand-in for the Miller capacitor plates.
Vout out 0 0.88
Vvg vg 0 0.5
Vnsink nsink 0 0
Xload out vg v3 nsink nsink vss 0 eo_output
Cmiller v3 0 2.0p

Xdut vdd vss v2 v2r v3 pbf nb 0 eo_stage3

.control
set num_threads=1

* LOAD CURRENT SWEEP
* The last pass leaves the 0.45 mA point for the small-signal run.
foreach iua 200 700 450
  let vt = $iua/1000
  alter Vtarget dc = $&vt
  op
  let hr = vector(9)
  let hr[0] = abs(@m.xdut.xmsf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmsf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr[1] = abs(@m.xdut.xmsfr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmsfr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr[2] = abs(@m.xdut.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr[3] = abs(@m.xdut.xmfr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmfr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr[4] = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hr[5] = abs(@m.xdut.xmnr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmnr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hr[6] = abs(@m.xdut.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hr[7] = abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr[8] = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr_min = vecmin(hr)
  let vout3 = v(v3)
  echo "v3_i$iua = $&vout3"
  echo "headroom_min_i$iua = $&hr_min"
end

* OPERATING POINT
let idd = -i(Vdd)
let icg = i(Vvg)
let vin_off = v(v2) - v(v2r)
let gm3 = @m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm3 = $&gm3"
echo "idd = $&idd"
echo "icg = $&icg"
echo "vin_offset = $&vin_off"
foreach node v2 v2r v3 pbf nb xdut.f2 xdut.f2r xdut.tail xdut.d3
  let vnode = v($node)
  echo "v_$node = $&vnode"
end
let hdev = hr[0]
echo "headroom_msf = $&hdev"
let hdev = hr[1]
echo "headroom_msfr = $&hdev"
let hdev = hr[2]
echo "headroom_mf = $&hdev"
let hdev = hr[3]
echo "headroom_mfr = $&hdev"
let hdev = hr[4]
echo "headroom_mn = $&hdev"
let hdev = hr[5]
echo "headroom_mnr = $&hdev"
let hdev = hr[6]
echo "headroom_mtail = $&hdev"
let hdev = hr[7]
echo "headroom_mp = $&hdev"
let hdev = hr[8]
echo "headroom_mpr = $&hdev"
echo "headroom_min = $&hr_min"

* SMALL SIGNAL
ac dec 40 1e3 10e9
let a3 = v(v3)/(v(v2) - v(v2r))
let a3db = db(a3)
let a3ph = 180/pi*cph(a3)
let hfol = v(xdut.f2)/v(v2)
let hmir = v(xdut.d3)/(v(xdut.f2r) - v(xdut.tail))
let hfoldb = db(hfol)
let hmirdb = db(hmir)
meas ac gain_db find a3db at=1e3
meas ac ph_dc find a3ph at=1e3
let lim3 = gain_db - 3
meas ac f3db when a3db=lim3 fall=1
meas ac ph100m find a3ph at=100e6
meas ac ph500m find a3ph at=500e6
meas ac fol_db find hfoldb at=1e3
let limf = fol_db - 3
meas ac f_fol when hfoldb=limf fall=1
meas ac mir_db find hmirdb at=1e3
let limm = mir_db - 3
meas ac f_mir when hmirdb=limm fall=1
let gbw = f3db*10^(gain_db/20)
echo "gbw = $&gbw"

* EXCESS PHASE OVER THE DOMINANT POLE
let excess100m = ph_dc - ph100m - 180/pi*atan(100e6/f3db)
let excess500m = ph_dc - ph500m - 180/pi*atan(500e6/f3db)
echo "excess_phase_100meg = $&excess100m"
echo "excess_phase_500meg = $&excess500m"
.endc

.end
