.subckt eo_core vdd vss vg vgs vref out pb pbf nb nsink nrep pd
X1 vdd vss vgs vref v1 v1r pb eo_stage1
X2 vdd vss v1 v1r v2 v2r v3 pb vgs vref eo_stage2
X3 vdd vss v2 v2r v3 pbf nb pd eo_stage3
X4 out vg v3 nsink nrep vss pd eo_output
.ends eo_core

.include eo_stage1.spice
.include eo_stage2.spice
.include eo_stage3.spice
.include eo_output.spice
