.subckt eo_bias vdd vss nrep pb pbf nb nsink pd

* PB AND PBF
XMN1 pb ncopy s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XR1A s1 m1 vss sky130_fd_pr__res_high_po_1p41 l=42.21
XR1B m1 vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pb unit, 8 um per 10 uA for tail headroom at ss
XCP1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pb decap, 0.6 pF

XMN2 pbf ncopy s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XR2A s2 m2 vss sky130_fd_pr__res_high_po_1p41 l=42.21
XR2B m2 vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XMP2 pbf pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pbf unit, 8 um per 10 uA for the follower sources
XCP2 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pbf decap, 0.6 pF

* NB
* A long PMOS pair of its own feeds the nb diode, so that no pb unit is
* copied at a VSD far from that of its own diode.
XMN3 pn ncopy s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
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
Cw_pdb pdb vss 5f ; wire-load estimate
Cw_ncopy ncopy vss 3f ; wire-load estimate
Cw_pdr pdr vss 2f ; wire-load estimate
Cw_pdrb pdrb vss 2f ; wire-load estimate
Cw_pdd pdd vss 2f ; wire-load estimate
Cw_byp byp vss 2f ; wire-load estimate

* POWER-DOWN
* Every switch that holds off a voltage with pd low is standard threshold,
* so that its leakage at 85 C stays out of the bias lines and the filter.
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The three copies are cut at their shared gate, so that no switch carries a
* copy's current and the mirror ratios do not move.
XPDG nrep pdb ncopy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt, nrep reaches 0.88 V at ss -40 C
XPDGN ncopy pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, its leakage is taken from IBIAS

* BIAS LINES OFF
XPDUB pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUF pbf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUN pn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDDB nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDDS nsink pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, 1 nA here would move nsink by 1.2 mV

* WAKE-UP DELAY
* pdr follows pd through 2.4 MOhm and a 400 um2 MOS capacitor. When pd
* falls, pdd stays high for 7.4 to 9.2 us, past the 4 to 6 us that nsink
* takes to settle through the bypass (signoff sim of pd_wake at the five
* corners, schematic).
XRD1 pd dl1 vss sky130_fd_pr__res_high_po_0p35 l=300.5 ; 300 kOhm
XRD2 dl1 dl2 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRD3 dl2 dl3 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRD4 dl3 dl4 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRD5 dl4 dl5 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRD6 dl5 dl6 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRD7 dl6 dl7 vss sky130_fd_pr__res_high_po_0p35 l=300.5
XRD8 dl7 pdr vss sky130_fd_pr__res_high_po_0p35 l=300.5
XCD vss pdr vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; delay cap, lvt to stay inverted down to the inverter threshold
XPDR1P pdrb pdr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so that pdrb rises only once pdr is well under half of VDD
XPDR1N pdrb pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2P pdd pdrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDR2N pdd pdrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WAKE-UP BYPASS
* nrep to nsink, on while pd is low and pdd still high. Only the nsink side
* opens at the end, and it is the smaller, because nearly all of its channel
* charge lands on the 25 pF (0.33 mV at ff_1v98_85, signoff sim of pd_wake,
* schematic). Its gate sits at vss with pd low, so supply ripple does not
* reach nsink through it.
XPDBA nrep pdb byp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; lvt and wide, because nrep sits near 0.88 V at ss -40 C
XPDBB byp pdd nsink vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends eo_bias
