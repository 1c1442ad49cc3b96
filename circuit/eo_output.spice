.subckt eo_output out vg gate nsink vss

* COMMON GATE
XMcg out gate vg vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 ; wide for a low gate level at ss, short for speed

* SINK
XMsink vg nsink sdeg vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.6 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88 ; 35 replicas of two fingers, wide for headroom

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

Cw_sdeg sdeg vss 15f ; wire-load estimate

.ends eo_output
