.subckt eo_bias vdd vss nrep pb pbf nb nsink

* PB AND PBF
XMN1 pb nrep s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XR1A s1 m1 vss sky130_fd_pr__res_high_po_1p41 l=42.21
XR1B m1 vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pb unit, 8 um per 10 uA for tail headroom at ss
XCP1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pb decap, 0.6 pF

XMN2 pbf nrep s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XR2A s2 m2 vss sky130_fd_pr__res_high_po_1p41 l=42.21
XR2B m2 vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XMP2 pbf pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pbf unit, 8 um per 10 uA for the follower sources
XCP2 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pbf decap, 0.6 pF

* NB
* A long PMOS pair of its own feeds the nb diode, so that no pb unit is
* copied at a VSD far from that of its own diode.
XMN3 pn nrep s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XR3A s3 m3 vss sky130_fd_pr__res_high_po_1p41 l=42.21
XR3B m3 vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XMP4 pn pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; l=4 for a low output conductance
XMP3 nbd pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN0 nbd nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; nb unit
XRL nbd nb vss sky130_fd_pr__res_high_po_1p41 l=2 ; gate link, 0.74 kOhm, no DC current
XCN vss nbd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nb decap, 0.7 pF
* The nb decap sits on the drain side of the link. On the gate side it would form a second pole inside the diode loop.

* NSINK FILTER
XRF1 nrep f1 vss sky130_fd_pr__res_high_po_0p35 l=300.5 ; 300 kOhm
XRF2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRF3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRF4 f3 nsink vss sky130_fd_pr__res_high_po_0p35 l=300.5
XCF vss nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=340 l=10 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44 ; 25 pF, corner near 5 kHz
* The filter cap is an NMOS to vss, the rail the sink source returns to. nsink stays well above the lvt threshold at ss -40 C, where a PMOS to vdd would be depleted.

* WIRE LOAD
Cw_s1 s1 vss 2f ; wire-load estimate
Cw_s2 s2 vss 2f ; wire-load estimate
Cw_s3 s3 vss 2f ; wire-load estimate
Cw_m1 m1 vss 2f ; wire-load estimate
Cw_m2 m2 vss 2f ; wire-load estimate
Cw_m3 m3 vss 2f ; wire-load estimate
Cw_pn pn vss 3f ; wire-load estimate
Cw_nbd nbd vss 3f ; wire-load estimate
Cw_f1 f1 vss 3f ; wire-load estimate
Cw_f2 f2 vss 3f ; wire-load estimate
Cw_f3 f3 vss 3f ; wire-load estimate
.ends eo_bias
