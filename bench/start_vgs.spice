* Starting point of the operating point for a deck that holds the macro as
* Xdut around elastic_ohm_vgs: levels of the running macro, with the
* sequencer's levels following VDD. From them Newton reaches the
* operating point at once, where from zero it fell back to gmin stepping,
* which took 4 to 14 s of every deck. A deck in power-down starts from them
* too. ngspice refuses an expression on a node that does not exist, so the
* file must match the deck.
.nodeset v(xdut.nb)=0.6 v(xdut.nsink)=0.83 v(xdut.pdc)=0
.nodeset v(xdut.xc.v1)=0.68 v(xdut.xc.v1r)=0.68 v(xdut.xc.v2)=0.6 v(xdut.xc.v2r)=0.6 v(xdut.xc.v3)=1.2
.nodeset v(xdut.xb.en)={vdd}
.nodeset v(xdut.xb.a)={vdd}
.nodeset v(xdut.xb.b)={vdd}
.nodeset v(xdut.xb.rel)={vdd}
.nodeset v(xdut.xb.vok)={vdd-0.2}
.nodeset v(xdut.xb.off)=0 v(xdut.xb.det)=0.03 v(xdut.xb.vbad)=0 v(xdut.xb.fill)=0 v(xdut.xb.bon)=0
