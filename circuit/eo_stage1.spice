.subckt eo_stage1 vdd vss vg vref v1 v1r pb

* TAIL
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32 ; three pb units, 30 uA

* INPUT PAIR
* The pair runs at 15 uA a side. A larger gm1 raises the loop gain that the
* Miller capacitors feed past stages 2 and 3 near 300 MHz, which sets the
* gain margin, so noise was traded for it.
XMP1 v1r vg tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.2 nf=30
+ ad=34.8 as=37.12 pd=248.7 ps=265.28 ; wide, weak inversion for gm and noise
XMP2 v1 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.2 nf=30
+ ad=34.8 as=37.12 pd=248.7 ps=265.28 ; l=1.2 for gain, tail headroom at ss

* MIRROR LOAD
XMN1 v1r v1r vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=3 nf=2
+ ad=1.015 as=2.03 pd=7.58 ps=15.16 ; low gm for noise, short enough for the mirror pole
XMN2 v1 v1r vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=3 nf=2
+ ad=1.015 as=2.03 pd=7.58 ps=15.16 ; vgs sets v1 for stage 2
.ends eo_stage1
