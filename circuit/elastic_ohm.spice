.subckt elastic_ohm vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd
* The sense input joins vg at the resistor end, so the sink and
* common-gate currents do not flow in the sense wire.
Xs vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vg elastic_ohm_vgs
.ends elastic_ohm

.subckt elastic_ohm_vgs vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vgs
* One-letter instances keep device paths within the 20 characters that
* ngspice prints in its device listing.
Xc vdd vss vg vgs vref out pb pbf nb nsink ibias pdc eo_core
Xb vdd vss ibias pb pbf nb nsink pd pdc eo_bias
Xr vin vg trim0 trim1 trim2 trim3 trim4 vss eo_rin

* ROUTING BETWEEN BLOCKS
Cw_vg vg vss 20f      ; wire-load estimate, resistor array to the core
Cw_pb pb vss 15f      ; wire-load estimate
Cw_pbf pbf vss 15f    ; wire-load estimate
Cw_nb nb vss 15f      ; wire-load estimate
Cw_nsink nsink vss 15f ; wire-load estimate
Cw_ibias ibias vss 15f ; wire-load estimate, pin to the replica
Cw_pd pd vss 15f      ; wire-load estimate
Cw_pdc pdc vss 15f     ; wire-load estimate, power-down of the core
.ends elastic_ohm_vgs
