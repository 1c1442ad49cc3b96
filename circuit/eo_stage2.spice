.subckt eo_stage2 vdd vss v1 v1r v2 v2r v3 pb vgs vref

* TAIL
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06 ; six pb units, 60 uA

* INPUT PAIR
XMP1 v2r v1 tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22 ; short l, low vgs for tail headroom
XMP2 v2 v1r tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22

* FEEDFORWARD PAIR
* A second pair senses vgs against vref and adds its current into v2, so the
* loop gain at 20 to 30 MHz no longer waits on stage 2's own pole gm2 / Cm2
* (multipath nested Miller). Below a few MHz stage 1 dominates and the
* feedforward changes nothing.
XMFT ftail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32 ; three pb units, 30 uA
XMF1 v2r vgs ftail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32 ; l=0.5 keeps vsg above the drain level at ff, 85 C
XMF2 v2 vref ftail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32

* MIRROR LOAD
XMN1 v2r v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 45 uA a side at the old current density, so v2 keeps its level
XMN2 v2 v2r vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* MILLER CAPACITORS
* A larger gm2 over a smaller Cm2 keeps the loop gain up at the second
* harmonic of a 10 MHz input. The loop gain at 1 MHz stays set by gm1 / Cm1.
XCM1 v1 v3 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF, loop gain 30 to 35 dB at 1 MHz
XCM2 v2 v3 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1.0 pF
.ends eo_stage2
