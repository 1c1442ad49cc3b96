.subckt eo_stage3 vdd vss v2 v2r v3 pbf nb pd

* FOLLOWER SOURCES
XMsf f2 pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; eight pbf units, 80 uA, low VDSAT for ss
XMsfr f2r pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; eight pbf units, 80 uA

* FOLLOWERS
* Bodies stay at vdd. A separate well per follower would hang the well and drain
* junctions on f2 and pull the follower pole under 1 GHz, and the body effect
* adds level shift at ff where the tail needs it.
XMf vss v2 f2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; low VSG for source headroom at ss
XMfr vss v2r f2r vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* INPUT PAIR
* gm3 is about 6 mS a side. The loop gain that the Miller capacitors feed
* past the amplifier above 200 MHz falls as gm1 / gm3, so gm3 sets the gain
* margin.
XMn v3 f2 tail vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 ; weak inversion, 300 uA a side
XMnr d3 f2r tail vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=480 l=2 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38 ; sixty nb units, 600 uA, l=2 for mirror accuracy, unit 8/2 for VDSAT at ff, 85 C, 1.62 V

* POWER-DOWN
* With the gate node v3 at vss the pair's tail follows it down, and a follower
* output left floating near 0.3 V would still open the pair and the mirror.
XMpdf f2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdfr f2r pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIRROR LOAD
XMp v3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.42 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; L trades gain against mirror pole
XMpr d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.42 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends eo_stage3
