.subckt eo_stage2 vdd vss v1 v1r v2 v2r v3 pb

* TAIL
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 ; one pb unit, 10 uA

* INPUT PAIR
XMP1 v2r v1 tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9 ; short l, low vgs for tail headroom
XMP2 v2 v1r tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9

* MIRROR LOAD
XMN1 v2r v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 ; v2 near 0.55 V for stage 3
XMN2 v2 v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* MILLER CAPACITORS
* Cm2 is three times Cm1 and stage 2 runs at only 10 uA. A larger gm2 or a
* smaller Cm2 moves the loop crossing up towards the stage-3 and follower
* poles and costs phase margin at ff, 85 C, while the loop gain at 1 MHz
* stays set by gm1 / Cm1.
XCM1 v1 v3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF, loop gain 30 to 35 dB at 1 MHz
XCM2 v2 v3 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 ; 1.5 pF, loop unity gain 23 to 34 MHz

Cw_tail tail vss 8f ; wire-load estimate

.ends eo_stage2
