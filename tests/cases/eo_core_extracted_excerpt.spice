* eo_core as Magic extracts it, a few devices of each kind, before the pd port
.subckt eo_core vdd vss vg vgs vref out pb pbf nb nsink nrep
X0 vg v3 out vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X12 vg v3 out vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X32 out v3 vg vss sky130_fd_pr__nfet_01v8_lvt ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X56 out v3 vg vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X115 v3 x3_d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X121 vdd x3_d3 v3 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X254 vdd x3_d3 x3_d3 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X37 x3_d3 x3_d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.42
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=89.32 ps=652.53998 w=8 l=1.2
X24 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.58 as=139.2 ps=1.03076k w=3.5 l=3
X25 v3 x3_f2 x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X35 v3 x3_f2 x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X13 x3_tail x3_f2 v3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X43 x3_d3 x3_f2r x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X51 x3_d3 x3_f2r x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X23 x3_tail x3_f2r x3_d3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X4 x3_tail nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X2 vss nb x3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X3 vg nsink x4_sdeg vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.6
X21 v2 v3 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X30 x4_sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
Cw0 nb pbf 1.36139e-15
.ends eo_core
