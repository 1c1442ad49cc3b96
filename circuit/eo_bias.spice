.subckt eo_bias vdd vss nrep pb pbf nb nsink pd pdc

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
* Twelve 111 kOhm units in series, 1.33 MOhm, with the sink's gate
XRF1 nrep f1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF8 f7 f8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF9 f8 f9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF10 f9 f10 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF11 f10 f11 vss sky130_fd_pr__res_high_po_0p35 l=100
XRF12 f11 nsink vss sky130_fd_pr__res_high_po_0p35 l=100
XCF vss nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=340 l=10 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44 ; 25 pF, corner near 5 kHz
* The filter cap is an NMOS to vss, the rail the sink source returns to. nsink stays well above the lvt threshold at ss -40 C, where a PMOS to vdd would be depleted.

* BIAS DETECTOR
* A copy of the replica current against a weak pull-up. det is low while
* IBIAS is present and pd low; with pd high the copy is cut and det stands
* high, so the detector draws no current in power-down.
XDET detd nrep ds vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XRDA ds dm vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRDB dm vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XDETS det pdb detd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDETP det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, the threshold
XCDET vdd det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds det through a dip of nrep

* SUPPLY CHECK
* vok is high once the resistor current, mirrored four times, beats a
* replica copy of 10 uA, at VDD near 1.3 V (1.45 V at ss -40 C, 1.05 V at
* ff 85 C), so the timers never run out while VDD is still rising. pd
* cuts the resistor path.
XPDVS vsw pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVP1 vg1 vg1 vsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 2.5 uA at the threshold
XVP2 vok vg1 vsw vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; four diodes
XRV1 vg1 vr1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRV2 vr1 vss vss sky130_fd_pr__res_high_po_0p35 l=100
XVDET vok nrep vds vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; replica copy, 10 uA
XRVA vds vdm vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRVB vdm vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XPDVBP vbad vok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDVBN vbad vok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN CONDITION
* en is high when pd is low, the bias is present and VDD is up; off is its
* inverse.
XPDENP1 enm pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPDENP2 enm2 det enm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPDENP3 en vbad enm2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPDENN1 en pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDENN2 en det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDENN3 en vbad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDOFP off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDOFN off en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FILL TIMER
* ta charges from en and is emptied at once while off is high, so every
* wake-up starts with the same timer. a rises when the fill ends.
XRTA1 en ta1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA2 ta1 ta2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA3 ta2 ta3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA4 ta3 ta4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA5 ta4 ta5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA6 ta5 ta6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA7 ta6 ta7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTA8 ta7 ta vss sky130_fd_pr__res_high_po_0p35 l=100
XCTA vss ta vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XPDTAR ta off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDA1P an ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDA1N an ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDA2P a an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDA2N a an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BYPASS TIMER
* tb charges from rel, so the bypass to nrep holds the sink gate while the
* core takes over.
XRTB1 rel tb1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB2 tb1 tb2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB3 tb2 tb3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB4 tb3 tb4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB5 tb4 tb5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB6 tb5 tb6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB7 tb6 tb7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB8 tb7 tb8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB9 tb8 tb9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB10 tb9 tb10 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB11 tb10 tb11 vss sky130_fd_pr__res_high_po_0p35 l=100
XRTB12 tb11 tb vss sky130_fd_pr__res_high_po_0p35 l=100
XCTB vss tb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPDTBR tb off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDB1P bn tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB1N bn tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDB2P b bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB2N b bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASES
* fill while en and not a, bypass to nrep while en and not b
XPDFLP1 flm off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDFLP2 fill a flm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDFLN1 fill off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDFLN2 fill a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDFBP fillb fill vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDFBN fillb fill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDBOP1 bom off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDBOP2 bon b bom vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDBON1 bon off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDBON2 bon b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RELEASE RAMP
* pdc rises with en low in a few ns and falls along a ramp of about
* 0.13 V/us when en rises, set by an nb copy of 0.45 uA into 3.4 pF. Released at
* once, stage 3 slews the common-gate gate up by half a volt in under a
* nanosecond, and its gate-drain overlap pushes 90 uA out of the output
* pin before the channel conducts.
XPDCOP pdc en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lifts the ramp capacitor in a few ns, standard threshold so that its leakage at 85 C does not stall the ramp
XPDCON pdc en com vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDCR com nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=2.98 ps=2.98 ; about 0.45 uA
XCPDC vss pdc vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 3.4 pF

* rel rises once pdc is below mid-supply, after the core has taken over
XPDRLP rel pdc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDRLN rel pdc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FILL SOURCE
* Four pn units into a diode four replicas wide, so that the 25 pF fills at
* 40 uA from a level matched to nrep and no bias copy gives up its current.
XPDFP fs pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.22 pd=34.32 ps=38.61 ; four pn units, 40 uA
XPDFS nfill fillb fs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFH1 nfill nfd vss sky130_fd_pr__res_high_po_1p41 l=42.21 ; drain shift, two units in parallel for four replicas
XRFH2 nfill nfd vss sky130_fd_pr__res_high_po_1p41 l=42.21
XPDFN nfd nfill nfs vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.6 nf=8 ad=4.64 as=5.22 pd=34.32 ps=38.61 ; four replicas
XRFS1 nfs vss vss sky130_fd_pr__res_high_po_1p41 l=42.21 ; degeneration, two units in parallel
XRFS2 nfs vss vss sky130_fd_pr__res_high_po_1p41 l=42.21

* POWER-DOWN
* Every switch that holds off a voltage while the macro runs is standard
* threshold, so that its leakage at 85 C stays out of the bias lines and the
* filter.
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The three copies are cut at their shared gate, so that no switch carries a
* copy's current and the mirror ratios do not move. While en passes through
* mid-supply both switches conduct, and a strong pull-down then drained
* IBIAS from nrep, held det half way and en with it at ff 85 C, so the
* pull-down is long enough to take only a few uA.
XPDG nrep en ncopy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt, nrep reaches 0.88 V at ss -40 C
XPDGN ncopy off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and weak, see below

* BIAS LINES OFF
XPDUB pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUF pbf en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUN pn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDDB nb off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDDS nsink off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, 1 nA here would move nsink by 1.3 mV

* WAKE-UP SWITCHES
* nsink reaches the fill diode, then nrep, through byp. While the macro runs
* the nrep side stays on, so the nsink side holds no voltage and leaks
* nothing onto the filter. Only the nsink side opens at the end, and it is
* the smaller, because nearly all of its channel charge lands on the 25 pF.
XPDF nfill fill byp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPDBA nrep a byp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; lvt and wide, because nrep sits near 0.88 V at ss -40 C
XPDBB byp bon nsink vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends eo_bias
