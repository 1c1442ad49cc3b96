* Flat core with the pd port, Magic style, with a wrapper in place of the macro
.SUBCKT eo_core vdd vss vg vgs vref out pb pbf nb nsink nrep pd
X0 vg v3 out vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 OUT V3 VG VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X2 vg vss out vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 ; dummy, gate on vss
X3 v3 pd vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 v3 x3_g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X5 vdd x3_g3 v3 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X6 v3 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.42
X8 vdd x3_g3 x3_d3 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X9 v3 x3_f2 x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X10 x3_tail x3_f2 v3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X11 x3_g3 x3_f2r x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X12 x3_tail vss x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X13 x3_tail nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X14 x3_d3 x3_g3 vss sky130_fd_pr__res_high_po_1p41 l=3
X15 v2 v3 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
Cw0 v3 vss 1.2e-15
.ENDS eo_core

.subckt elastic_ohm vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd
Xs vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vg elastic_ohm_vgs
.ends elastic_ohm

.subckt elastic_ohm_vgs vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vgs
Xc vdd vss vg vgs vref out pb pbf nb nsink ibias pd eo_core
Rw vg vss 1meg
.ends elastic_ohm_vgs
