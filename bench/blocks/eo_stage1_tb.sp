eo_stage1 block bench, stage 1 into a stage 2 input stand-in
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/eo_stage1.spice

* SUPPLY AND BIAS
Vdd vdd 0 1.8
Vidd1 vdd vdd1 0
Ibias pb 0 10u
XMB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
Vvg vg 0 dc 0.5 ac 1
Vref vref 0 0.5
Iprobe1 0 v1r dc 0 ac 0

* STAGE
X1 vdd1 0 vg vref v1 v1r pb eo_stage1

* STAGE 2 INPUT STAND-IN
* The stage 2 pair with an ideal tail, drains held at the v2 level, and Cm1 to an AC ground at v3.
Itail2 vdd tail2 20u
XS1 d2 v1 tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
XS2 d2 v1r tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
Vd2 d2 0 0.55
Vv3 v3 0 1.2
Cm1 v1 v3 0.5p

.control
set num_threads=1

* OPERATING POINT
op
set v1_v = "$&v(v1)"
set v1r_v = "$&v(v1r)"
let vtail = v(x1.tail)
set vtail1_v = "$&vtail"
let idd1 = i(vidd1)*1e6
set idd1_ua = "$&idd1"
let gm1 = @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gm3 = @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
set gm1_ms = "$&gm1"
set gmload1_ms = "$&gm3"
let cin = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e12
set cin_vg_pf = "$&cin"

* HEADROOM
let hr = vector(5)
let hr[0] = @m.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[1] = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[2] = @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr[3] = @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[4] = @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_min = vecmin(hr)
let hr_tail = hr[0]
set hr_min_v = "$&hr_min"
set hr_tail1_v = "$&hr_tail"

* GAIN AND BANDWIDTH
ac dec 40 1k 1g
let g1 = vdb(v1)
meas ac gain1 find g1 at=1k
let g1_3db = gain1 - 3
meas ac f1 when g1=g1_3db
let f1 = f1/1e6
set gain1_db = "$&gain1"
set f3db1_mhz = "$&f1"

* MIRROR POLE
* A unit current into the diode node gives its impedance, whose corner is the mirror pole.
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
alter @vvg[acmag] = 1

* NOISE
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
echo "gm1_ms = $gm1_ms"
echo "gmload1_ms = $gmload1_ms"
echo "f3db1_mhz = $f3db1_mhz"
echo "fmirror1_mhz = $fmirror1_mhz"
echo "v1_v = $v1_v"
echo "v1r_v = $v1r_v"
echo "vtail1_v = $vtail1_v"
echo "idd1_ua = $idd1_ua"
echo "cin_vg_pf = $cin_vg_pf"
echo "vn1_nv = $vn1_nv"
echo "vn1_85c_nv = $vn1_85c_nv"
echo "hr_tail1_v = $hr_tail1_v"
echo "hr_min_v = $hr_min_v"
.endc
.end
