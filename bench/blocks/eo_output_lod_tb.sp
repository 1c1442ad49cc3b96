eo_output block bench with the length of diffusion of the drawn sink
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* LENGTH OF DIFFUSION
* Extraction carries no sa or sb, so this bench gives them by hand from the
* sink rows of layout/eo_core.tcl: fingers of w=4, l=0.6 at a gate pitch of
* 0.89 um, and 0.29 um from an end gate to the diffusion edge. i counts the
* gates of a diffusion of n gates from its left end. lod=0 turns the effect
* off; old=1 gives the replica the isolated one-finger diffusions of the
* earlier layout.
.param lod=1 old=0
.subckt sink_finger d g s b i=0 n=1
XM d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=0.58 as=0.58 pd=4.29 ps=4.29
+ sa={lod*(0.29+i*0.89)} sb={lod*(0.29+(n-1-i)*0.89)}
.ends sink_finger
.subckt replica_finger d g s b i=0 n=1
XM d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=0.58 as=0.58 pd=4.29 ps=4.29
+ sa={lod*(old*0.29+(1-old)*(0.29+i*0.89))} sb={lod*(old*0.29+(1-old)*(0.29+(n-1-i)*0.89))}
.ends replica_finger

* SINK ROWS
* Three full rows of a dummy, 36 sink fingers and a dummy, and the replica
* row: a dummy, 16 sink fingers and a dummy on each side of the replica's
* own diffusion of five dummies, the two replica fingers and five dummies.
.subckt sink_row d g s b
XD0 s s s b sink_finger i=0 n=38
XK1 d g s b sink_finger i=1 n=38
XK2 d g s b sink_finger i=2 n=38
XK3 d g s b sink_finger i=3 n=38
XK4 d g s b sink_finger i=4 n=38
XK5 d g s b sink_finger i=5 n=38
XK6 d g s b sink_finger i=6 n=38
XK7 d g s b sink_finger i=7 n=38
XK8 d g s b sink_finger i=8 n=38
XK9 d g s b sink_finger i=9 n=38
XK10 d g s b sink_finger i=10 n=38
XK11 d g s b sink_finger i=11 n=38
XK12 d g s b sink_finger i=12 n=38
XK13 d g s b sink_finger i=13 n=38
XK14 d g s b sink_finger i=14 n=38
XK15 d g s b sink_finger i=15 n=38
XK16 d g s b sink_finger i=16 n=38
XK17 d g s b sink_finger i=17 n=38
XK18 d g s b sink_finger i=18 n=38
XK19 d g s b sink_finger i=19 n=38
XK20 d g s b sink_finger i=20 n=38
XK21 d g s b sink_finger i=21 n=38
XK22 d g s b sink_finger i=22 n=38
XK23 d g s b sink_finger i=23 n=38
XK24 d g s b sink_finger i=24 n=38
XK25 d g s b sink_finger i=25 n=38
XK26 d g s b sink_finger i=26 n=38
XK27 d g s b sink_finger i=27 n=38
XK28 d g s b sink_finger i=28 n=38
XK29 d g s b sink_finger i=29 n=38
XK30 d g s b sink_finger i=30 n=38
XK31 d g s b sink_finger i=31 n=38
XK32 d g s b sink_finger i=32 n=38
XK33 d g s b sink_finger i=33 n=38
XK34 d g s b sink_finger i=34 n=38
XK35 d g s b sink_finger i=35 n=38
XK36 d g s b sink_finger i=36 n=38
XD37 s s s b sink_finger i=37 n=38
.ends sink_row

.subckt sink_half d g s b
XD0 s s s b sink_finger i=0 n=18
XK1 d g s b sink_finger i=1 n=18
XK2 d g s b sink_finger i=2 n=18
XK3 d g s b sink_finger i=3 n=18
XK4 d g s b sink_finger i=4 n=18
XK5 d g s b sink_finger i=5 n=18
XK6 d g s b sink_finger i=6 n=18
XK7 d g s b sink_finger i=7 n=18
XK8 d g s b sink_finger i=8 n=18
XK9 d g s b sink_finger i=9 n=18
XK10 d g s b sink_finger i=10 n=18
XK11 d g s b sink_finger i=11 n=18
XK12 d g s b sink_finger i=12 n=18
XK13 d g s b sink_finger i=13 n=18
XK14 d g s b sink_finger i=14 n=18
XK15 d g s b sink_finger i=15 n=18
XK16 d g s b sink_finger i=16 n=18
XD17 s s s b sink_finger i=17 n=18
.ends sink_half

.subckt replica_island d g s b
XD0 s s s b sink_finger i=0 n=12
XD1 s s s b sink_finger i=1 n=12
XD2 s s s b sink_finger i=2 n=12
XD3 s s s b sink_finger i=3 n=12
XD4 s s s b sink_finger i=4 n=12
XR5 d g s b replica_finger i=5 n=12
XR6 d g s b replica_finger i=6 n=12
XD7 s s s b sink_finger i=7 n=12
XD8 s s s b sink_finger i=8 n=12
XD9 s s s b sink_finger i=9 n=12
XD10 s s s b sink_finger i=10 n=12
XD11 s s s b sink_finger i=11 n=12
.ends replica_island

* DEVICE UNDER TEST
* circuit/eo_output.spice with its sink and replica split into the drawn
* fingers and a sense source on the sink drains.
.subckt eo_output_lod out vg gate nsink nrep vss pd
XMcg out gate vg vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
XMpd gate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense vg sd 0
Xrow1 sd nsink sdeg vss sink_row
Xleft sd nsink sdeg vss sink_half
Xright sd nsink sdeg vss sink_half
Xrow3 sd nsink sdeg vss sink_row
Xrow4 sd nsink sdeg vss sink_row
Xreplica nrepd nrep nreps vss replica_island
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
XRrep1 nreps nrepm vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRrep2 nrepm vss vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh1 nrep nrepx vss sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh2 nrepx nrepd vss sky130_fd_pr__res_high_po_1p41 l=42.21
.ends eo_output_lod

* SOURCES
Vss vss 0 0
Vvin vin 0 0.5
Vref vref 0 0.5
Vrail rail 0 1.8
Vadc adc 0 0.9

* INPUT RESISTOR AND ADC LOAD
Rin vin vg 2k
Rload out adc 100
Cload out 0 0.5p

* REPLICA FEED
* The bias current enters the replica as in the macro, and a plain link
* stands in for the sink-gate filter, which carries no DC current.
Ibias rail nrep 10u
Rlink nrep nsink 1

* GATE DRIVE
* The high-gain amplifier holds vg at vref.
Egate gate 0 vref vg 1e4

Xdut out vg gate nsink nrep vss 0 eo_output_lod

.control
set num_threads=1

* IDLE CURRENT
* vin at vref, so the sink current is all that leaves out. Each case
* re-reads the netlist with its parameters.
op
let isink = i(v.xdut.vsense) * 1e3
echo "isink_ma = $&isink"
alterparam lod = 0
reset
op
let isink = i(v.xdut.vsense) * 1e3
echo "isink_no_lod_ma = $&isink"
alterparam lod = 1
alterparam old = 1
reset
op
let isink = i(v.xdut.vsense) * 1e3
echo "isink_isolated_replica_ma = $&isink"
.endc

.end
