.subckt eo_rin vin vg trim0 trim1 trim2 trim3 trim4 vss

* MAIN LEG
XRM1 vin vg vss sky130_fd_pr__res_high_po_1p41 l=42.215 ; 10 kOhm unit at tt, 27 C, drifts -3.2% over -40 to 85 C
XRM2 vin vg vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRM3 vin vg vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRM4 vin vg vss sky130_fd_pr__res_high_po_1p41 l=42.215

* ALWAYS-ON STRING
XRS1 vin st1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS2 st1 st2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS3 st2 st3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS4 st3 st4 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS5 st4 st5 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS6 st5 st6 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS7 st6 st7 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS8 st7 st8 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS9 st8 st9 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS10 st9 st10 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS11 st10 st11 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS12 st11 st12 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS13 st12 st13 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS14 st13 st14 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS15 st14 st15 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRS16 st15 vg vss sky130_fd_pr__res_high_po_1p41 l=42.215

* The trim switches are lvt for a lower on resistance. Their off leakage at ff 85 C stays below 1 pA
* drain to source, because an off gate sits 0.5 V below its source at vg.

* TRIM LEG 4, 1 UNIT
XRT4 vin sw4 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XS4 sw4 trim4 vg vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=7.8 as=7.8 pd=46.24 ps=46.24 ; 33 Ohm at ss, -40 C, width scaled with leg conductance

* TRIM LEG 3, 2 UNITS
XRT3_1 vin l3_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT3_2 l3_1 sw3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XS3 sw3 trim3 vg vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=3.9 as=3.9 pd=23.12 ps=23.12

* TRIM LEG 2, 4 UNITS
XRT2_1 vin l2_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT2_2 l2_1 l2_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT2_3 l2_2 l2_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT2_4 l2_3 sw2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XS2 sw2 trim2 vg vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.95 as=1.95 pd=11.56 ps=11.56

* TRIM LEG 1, 8 UNITS
XRT1_1 vin l1_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_2 l1_1 l1_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_3 l1_2 l1_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_4 l1_3 l1_4 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_5 l1_4 l1_5 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_6 l1_5 l1_6 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_7 l1_6 l1_7 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT1_8 l1_7 sw1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XS1 sw1 trim1 vg vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.975 as=0.975 pd=5.78 ps=5.78

* TRIM LEG 0, 16 UNITS
XRT0_1 vin l0_1 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_2 l0_1 l0_2 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_3 l0_2 l0_3 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_4 l0_3 l0_4 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_5 l0_4 l0_5 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_6 l0_5 l0_6 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_7 l0_6 l0_7 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_8 l0_7 l0_8 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_9 l0_8 l0_9 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_10 l0_9 l0_10 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_11 l0_10 l0_11 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_12 l0_11 l0_12 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_13 l0_12 l0_13 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_14 l0_13 l0_14 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_15 l0_14 l0_15 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XRT0_16 l0_15 sw0 vss sky130_fd_pr__res_high_po_1p41 l=42.215
XS0 sw0 trim0 vg vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.4875 as=0.4875 pd=2.89 ps=2.89 ; 580 Ohm, 0.33% of the leg at ss, -40 C
.ends eo_rin
