* UNIT
* 10 kOhm at tt, 27 C. The res_high_po body rises 514 ppm/K; the
* res_xhigh_po segment, 19.7% of the unit, falls between the kit's two cards
* of its body coefficient (-1470 ppm/K, and -1470 - 0.5 rs, about -2470 ppm/K,
* in the combined card), so the transconductance drifts near 1.2% at tt on
* both. Every unit in the array is this unit, so each leg keeps the same mix.
.subckt eo_rin_unit a b vss
XH a m vss sky130_fd_pr__res_high_po_1p41 l=33.66 ; 8.04 kOhm, 1.41 um wide as before
XX m b vss sky130_fd_pr__res_xhigh_po_5p73 l=5.5 ; 1.97 kOhm; 5.73 um wide, so its body sigma of 0.83% adds 0.16% to the unit
.ends eo_rin_unit

.subckt eo_rin vin vg trim0 trim1 trim2 trim3 trim4 vss

* MAIN LEG
XRM1 vin vg vss eo_rin_unit
XRM2 vg vin vss eo_rin_unit
XRM3 vg vin vss eo_rin_unit
XRM4 vin vg vss eo_rin_unit

* ALWAYS-ON STRING
XRS1 st1 vin vss eo_rin_unit
XRS2 st2 st1 vss eo_rin_unit
XRS3 st3 st2 vss eo_rin_unit
XRS4 st4 st3 vss eo_rin_unit
XRS5 st5 st4 vss eo_rin_unit
XRS6 st6 st5 vss eo_rin_unit
XRS7 st7 st6 vss eo_rin_unit
XRS8 st8 st7 vss eo_rin_unit
XRS9 st8 st9 vss eo_rin_unit
XRS10 st9 st10 vss eo_rin_unit
XRS11 st10 st11 vss eo_rin_unit
XRS12 st11 st12 vss eo_rin_unit
XRS13 st12 st13 vss eo_rin_unit
XRS14 st13 st14 vss eo_rin_unit
XRS15 st14 st15 vss eo_rin_unit
XRS16 st15 vg vss eo_rin_unit

* The trim switches are lvt for a lower on resistance. Their off leakage at ff 85 C stays below 1 pA
* drain to source, because an off gate sits 0.5 V below its source at vg.

* TRIM LEG 4, 1 UNIT
XRT4 sw4 vin vss eo_rin_unit
XS4 sw4 trim4 vg vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=7.8 as=7.8 pd=46.24 ps=46.24 ; 33 Ohm at ss, -40 C, width scaled with leg conductance

* TRIM LEG 3, 2 UNITS
XRT3_1 l3_1 vin vss eo_rin_unit
XRT3_2 l3_1 sw3 vss eo_rin_unit
XS3 sw3 trim3 vg vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=3.9 as=3.9 pd=23.12 ps=23.12

* TRIM LEG 2, 4 UNITS
XRT2_1 l2_1 vin vss eo_rin_unit
XRT2_2 l2_2 l2_1 vss eo_rin_unit
XRT2_3 l2_2 l2_3 vss eo_rin_unit
XRT2_4 l2_3 sw2 vss eo_rin_unit
XS2 sw2 trim2 vg vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.95 as=1.95 pd=11.56 ps=11.56

* TRIM LEG 1, 8 UNITS
XRT1_1 l1_1 vin vss eo_rin_unit
XRT1_2 l1_2 l1_1 vss eo_rin_unit
XRT1_3 l1_3 l1_2 vss eo_rin_unit
XRT1_4 l1_4 l1_3 vss eo_rin_unit
XRT1_5 l1_4 l1_5 vss eo_rin_unit
XRT1_6 l1_5 l1_6 vss eo_rin_unit
XRT1_7 l1_6 l1_7 vss eo_rin_unit
XRT1_8 l1_7 sw1 vss eo_rin_unit
XS1 sw1 trim1 vg vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.975 as=0.975 pd=5.78 ps=5.78

* TRIM LEG 0, 16 UNITS
XRT0_1 l0_1 vin vss eo_rin_unit
XRT0_2 l0_2 l0_1 vss eo_rin_unit
XRT0_3 l0_3 l0_2 vss eo_rin_unit
XRT0_4 l0_4 l0_3 vss eo_rin_unit
XRT0_5 l0_5 l0_4 vss eo_rin_unit
XRT0_6 l0_6 l0_5 vss eo_rin_unit
XRT0_7 l0_7 l0_6 vss eo_rin_unit
XRT0_8 l0_8 l0_7 vss eo_rin_unit
XRT0_9 l0_8 l0_9 vss eo_rin_unit
XRT0_10 l0_9 l0_10 vss eo_rin_unit
XRT0_11 l0_10 l0_11 vss eo_rin_unit
XRT0_12 l0_11 l0_12 vss eo_rin_unit
XRT0_13 l0_12 l0_13 vss eo_rin_unit
XRT0_14 l0_13 l0_14 vss eo_rin_unit
XRT0_15 l0_14 l0_15 vss eo_rin_unit
XRT0_16 l0_15 sw0 vss eo_rin_unit
XS0 sw0 trim0 vg vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.4875 as=0.4875 pd=2.89 ps=2.89 ; 580 Ohm, 0.33% of the leg at ss, -40 C
.ends eo_rin
