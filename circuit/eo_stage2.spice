.subckt eo_stage2 vdd vss v1 v1r v2 v2r v3 pb

* TAIL
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 ; four pb units, 40 uA

* INPUT PAIR
XMP1 v2r v1 tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 nf=32
+ ad=37.12 as=39.44 pd=265.28 ps=281.86 ; short l, low vgs for tail headroom
XMP2 v2 v1r tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 nf=32
+ ad=37.12 as=39.44 pd=265.28 ps=281.86

* MIRROR LOAD
XMN1 v2r v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 ; wide, v2 near 0.55 V for stage 3
XMN2 v2 v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* MILLER CAPACITORS
* Cm2 is large for an NMC design. It damps the pair that stage 3 and the
* common-gate gate form near 300 MHz, which the gain margin needs more than
* the bandwidth does.
XCM1 v1 v3 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 ; 1.5 pF, loop unity gain 32 to 43 MHz
XCM2 v2 v3 sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; 0.72 pF

Cw_tail tail vss 8f ; wire-load estimate

.ends eo_stage2
