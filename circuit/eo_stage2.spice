.subckt eo_stage2 vdd vss v1 v1r v2 v2r v3 pb

* TAIL
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74 ; two pb units, 20 uA

* INPUT PAIR
XMP1 v2r v1 tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22 ; short l, low vgs for tail headroom
XMP2 v2 v1r tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22

* MIRROR LOAD
XMN1 v2r v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16 ; short, so the mirror pole stays well above the loop crossing
XMN2 v2 v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

* MILLER CAPACITORS
* Cm2 is three times Cm1 and stage 2 runs at only 20 uA. gm2 / Cm2 near
* 20 MHz sets a slow settling tail, and a larger gm2 moves the loop crossing
* up towards the stage-3 and follower poles. The loop gain at 1 MHz stays
* set by gm1 / Cm1.
XCM1 v1 v3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF, loop gain 30 to 35 dB at 1 MHz
XCM2 v2 v3 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 ; 1.5 pF
.ends eo_stage2
