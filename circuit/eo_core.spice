.subckt eo_core vdd vss vg vgs vref out pb pbf nb nsink nrep
X1 vdd vss vgs vref v1 v1r pb eo_stage1
X2 vdd vss v1 v1r v2 v2r v3 pb eo_stage2
X3 vdd vss v2 v2r v3 pbf nb eo_stage3
X4 out vg v3 nsink nrep vss eo_output

* ROUTING BETWEEN STAGES
Cw_v1 v1 vss 4f   ; wire-load estimate
Cw_v1r v1r vss 4f ; wire-load estimate
Cw_v2 v2 vss 4f   ; wire-load estimate
Cw_v2r v2r vss 4f ; wire-load estimate
Cw_v3 v3 vss 6f   ; wire-load estimate, stage 3 to the common-gate gate
.ends eo_core
