.subckt eo_output out vg gate nsink nrep vss pd

* COMMON GATE
XMcg out gate vg vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 ; wide for gm at 0.2 mA, short for speed

* POWER-DOWN
* Standard threshold for a low leakage onto the gate at 85 C.
XMpd gate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties 2.5 pF of gate and Miller capacitance in a few ns

* SINK
XMsink vg nsink sdeg vss sky130_fd_pr__nfet_01v8_lvt w=560 l=0.6 nf=140 ad=81.2 as=82.36 pd=600.6 ps=609.18 ; 70 replicas of two fingers at 5 uA a finger, wide for a low VDSAT

* DEGENERATION
* One instance per 10 kOhm unit so that every unit gets its own mismatch draw
XRs1 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs2 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs3 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs4 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs5 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs6 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs7 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs8 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs9 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs10 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs11 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs12 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs13 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs14 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs15 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs16 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs17 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs18 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs19 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs20 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs21 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs22 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs23 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs24 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs25 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs26 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs27 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs28 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs29 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs30 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs31 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs32 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs33 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs34 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRs35 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21

* REPLICA
* IBIAS flows into nrep and down through the shift units to the replica drain.
* The shift drops the replica's VDS to 0.39 V against the sink's 0.30 V at tt
* (eo_output block bench), where a plain diode would sit near 0.6 V.
XMrep nrepd nrep nreps vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; two sink fingers, 10 uA
XRrep1 nreps nrepm vss sky130_fd_pr__res_high_po_1p41 l=42.21 ; two sink units in series, 1:70 with the sink
XRrep2 nrepm vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh1 nrep nrepx vss sky130_fd_pr__res_high_po_1p41 l=42.21 ; drain shift, 0.2 V
XRsh2 nrepx nrepd vss sky130_fd_pr__res_high_po_1p41 l=42.21
.ends eo_output
