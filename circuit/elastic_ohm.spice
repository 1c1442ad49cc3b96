.subckt elastic_ohm vdd vss vin vref ibias out trim0 trim1 trim2 trim3 trim4
* The sense input joins vg at the resistor end, so the sink and
* common-gate currents do not flow in the sense wire.
Xcore vdd vss vg vg vref out pb pbf nb nsink ibias eo_core
Xbias vdd vss ibias pb pbf nb nsink eo_bias
Xrin vin vg trim0 trim1 trim2 trim3 trim4 vss eo_rin

* ROUTING BETWEEN BLOCKS
Cw_vg vg vss 20f      ; wire-load estimate, resistor array to the core
Cw_pb pb vss 15f      ; wire-load estimate
Cw_pbf pbf vss 15f    ; wire-load estimate
Cw_nb nb vss 15f      ; wire-load estimate
Cw_nsink nsink vss 15f ; wire-load estimate
Cw_ibias ibias vss 15f ; wire-load estimate, pin to the replica
.ends elastic_ohm
