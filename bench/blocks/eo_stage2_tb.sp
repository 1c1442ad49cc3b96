eo_stage2 block bench, stage 1 driving stage 2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/eo_stage1.spice
.include ../../circuit/eo_stage2.spice

* SUPPLY AND BIAS
Vdd vdd 0 1.8
Vidd1 vdd vdd1 0
Vidd2 vdd vdd2 0
Ibias pb 0 10u
XMB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
Vvg vg 0 dc 0.5 ac 1
Vref vref 0 0.5
Vv3 v3 0 1.2
Iprobe1 0 v1r dc 0 ac 0
Iprobe2 0 v2r dc 0 ac 0

* STAGES
X1 vdd1 0 vg vref v1 v1r pb eo_stage1
X2 vdd2 0 v1 v1r v2 v2r v3 pb vg vref eo_stage2

* STAGE 3 FOLLOWER STAND-INS
XF1 0 v2 f1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
If1 vdd f1 80u
Cf1 f1 0 50f
XF2 0 v2r f2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
If2 vdd f2 80u
Cf2 f2 0 50f

.control
set num_threads=1

* OPERATING POINT
op
set v1_v = "$&v(v1)"
set v1r_v = "$&v(v1r)"
set v2_v = "$&v(v2)"
set v2r_v = "$&v(v2r)"
let idd1 = i(vidd1)*1e6
let idd2 = i(vidd2)*1e6
set idd1_ua = "$&idd1"
set idd2_ua = "$&idd2"
let gm1 = @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gm2 = @m.x2.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
set gm1_ms = "$&gm1"
set gm2_ms = "$&gm2"

* HEADROOM
let hr = vector(13)
let hr[0] = @m.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[1] = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[2] = @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[3] = @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[4] = @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[5] = @m.x2.xmt.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[6] = @m.x2.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[7] = @m.x2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[8] = @m.x2.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x2.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[9] = @m.x2.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x2.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[10] = @m.x2.xmft.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xmft.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[11] = @m.x2.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[12] = @m.x2.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_min = vecmin(hr)
set hr_min_v = "$&hr_min"
let hr_tail1 = hr[0]
let hr_tail2 = hr[5]
set hr_tail1_v = "$&hr_tail1"
set hr_tail2_v = "$&hr_tail2"

* GAIN AND BANDWIDTH
ac dec 40 1k 1g
let g1 = vdb(v1)
let g2 = vdb(v2) - vdb(v1)
let g12 = vdb(v2)
meas ac gain1 find g1 at=1k
meas ac gain2 find g2 at=1k
meas ac gain12 find g12 at=1k
let g1_3db = gain1 - 3
let g2_3db = gain2 - 3
meas ac f1 when g1=g1_3db
meas ac f2 when g2=g2_3db
let f1 = f1/1e6
let f2 = f2/1e6
set gain1_db = "$&gain1"
set gain2_db = "$&gain2"
set gain12_db = "$&gain12"
set f3db1_mhz = "$&f1"
set f3db2_mhz = "$&f2"

* MIRROR POLES
* A unit current into each diode node gives its impedance, whose corner is the mirror pole.
alter @vvg[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 40 1k 10g
let z1 = vdb(v1r)
meas ac z1lf find z1 at=1k
let z1_3db = z1lf - 3
meas ac fm1 when z1=z1_3db
let fm1 = fm1/1e6
set fmirror1_mhz = "$&fm1"
alter @iprobe1[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 40 1k 10g
let z2 = vdb(v2r)
meas ac z2lf find z2 at=1k
let z2_3db = z2lf - 3
meas ac fm2 when z2=z2_3db
let fm2 = fm2/1e6
set fmirror2_mhz = "$&fm2"
alter @iprobe2[acmag] = 0
alter @vvg[acmag] = 1

* STAGE 1 NOISE
noise v(v1) vvg dec 10 1meg 2meg
setplot previous
let vn = inoise_spectrum[0]*1e9
set vn1_nv = "$&vn"
option temp=85
noise v(v1) vvg dec 10 1meg 2meg
setplot previous
let vn = inoise_spectrum[0]*1e9
set vn1_85c_nv = "$&vn"
option temp=27

* FIGURES
echo "gain1_db = $gain1_db"
echo "gain2_db = $gain2_db"
echo "gain12_db = $gain12_db"
echo "gm1_ms = $gm1_ms"
echo "gm2_ms = $gm2_ms"
echo "f3db1_mhz = $f3db1_mhz"
echo "f3db2_mhz = $f3db2_mhz"
echo "fmirror1_mhz = $fmirror1_mhz"
echo "fmirror2_mhz = $fmirror2_mhz"
echo "v1_v = $v1_v"
echo "v1r_v = $v1r_v"
echo "v2_v = $v2_v"
echo "v2r_v = $v2r_v"
echo "idd1_ua = $idd1_ua"
echo "idd2_ua = $idd2_ua"
echo "vn1_nv = $vn1_nv"
echo "vn1_85c_nv = $vn1_85c_nv"
echo "hr_tail1_v = $hr_tail1_v"
echo "hr_tail2_v = $hr_tail2_v"
echo "hr_min_v = $hr_min_v"
.endc
.end
