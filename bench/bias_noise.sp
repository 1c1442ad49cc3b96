bias_noise: noise at the sink gate, eo_bias alone
Vsupply vdd 0 dc {vdd} ac 1
Ibias vdd nrep {ibias}
Ribias vdd nrep 10meg noisy=0
Vpd pd 0 0
Xbias vdd 0 nrep pb pbf nb nsink pd pdc eo_bias

* BENCH REPLICA
* The replica diode that IBIAS feeds sits in eo_output. The bench gives
* the same device with its degeneration and drain shift.
XMrep nrepd nrep nreps 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRrep1 nreps nrepm 0 sky130_fd_pr__res_high_po_1p41 l=42.21
XRrep2 nrepm 0 0 sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh1 nrep nrepx 0 sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh2 nrepx nrepd 0 sky130_fd_pr__res_high_po_1p41 l=42.21

* SINK GATE LOAD
* The sink device itself, drain at the virtual ground level
Vvg vg 0 0.5
XMsink vg nsink sdeg 0 sky130_fd_pr__nfet_01v8_lvt w=560 l=0.6 nf=140 ad=81.2 as=82.36 pd=600.6 ps=609.18
Rsdeg sdeg 0 286 noisy=0

.control
op
let nsink_v = v(nsink)
if nsink_v < 0.3
  echo "bias_noise: the sink gate is not biased"
  quit 1
end
echo "nsink_v = $&nsink_v"
noise v(nsink) vsupply lin 1 1meg 1meg
setplot noise1
let nsink_noise_nv = 1e9 * onoise_spectrum
echo "nsink_noise_nv = $&nsink_noise_nv"
.endc
.end
