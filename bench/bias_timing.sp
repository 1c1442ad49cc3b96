bias_timing: detector threshold and timer lengths, eo_bias alone
Vsupply vdd 0 dc {vdd}
Ibias vdd nrep dc {ibias} pwl(0 {ibias} 1 {ibias})
Vpd pd 0 dc 0 pwl(0 0 1 0)
Xbias vdd 0 nrep pb pbf nb nsink pd pdc eo_bias
.csparam bench_vdd = {vdd}
.csparam bench_ibias = {ibias}

* BENCH REPLICA
* As in bias_noise: the replica diode that IBIAS feeds, with its
* degeneration and drain shift, and the sink device on nsink.
XMrep nrepd nrep nreps 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRrep1 nreps nrepm 0 sky130_fd_pr__res_high_po_1p41 l=42.21
XRrep2 nrepm 0 0 sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh1 nrep nrepx 0 sky130_fd_pr__res_high_po_1p41 l=42.21
XRsh2 nrepx nrepd 0 sky130_fd_pr__res_high_po_1p41 l=42.21
Vvg vg 0 0.5
XMsink vg nsink sdeg 0 sky130_fd_pr__nfet_01v8_lvt w=560 l=0.6 nf=140 ad=81.2 as=82.36 pd=600.6 ps=609.18
Rsdeg sdeg 0 286 noisy=0

.control
* DETECTOR THRESHOLD
* IBIAS at which det falls through mid-supply, pd low
dc ibias 0 10u 0.05u
let half = bench_vdd / 2
meas dc det_threshold when v(xbias.det) = half fall=1
if length(det_threshold) < 1
  echo "bias_timing: det does not fall"
  quit 1
end
let det_threshold_ua = det_threshold * 1e6
echo "det_threshold_ua = $&det_threshold_ua"

* TIMERS
* From pd high, pd falls at 1 us with a 5 ns edge. The fill timer runs from
* en to a, the bypass timer from rel to b.
alter vpd dc = bench_vdd
let edge = vector(6)
let edge[0] = 0
let edge[1] = bench_vdd
let edge[2] = 1e-6
let edge[3] = bench_vdd
let edge[4] = 1.005e-6
let edge[5] = 0
alter @vpd[pwl] = edge
option reltol=1e-4 method=gear
tran 0.1u 16u 0 50n
let half = bench_vdd / 2
meas tran t_en when v(xbias.en) = half rise=1
meas tran t_a when v(xbias.a) = half rise=1
meas tran t_rel when v(xbias.rel) = half rise=1
meas tran t_b when v(xbias.b) = half rise=1
let fill_timer_us = (t_a - t_en) * 1e6
let bypass_timer_us = (t_b - t_rel) * 1e6
let release_us = (t_rel - t_en) * 1e6
echo "fill_timer_us = $&fill_timer_us"
echo "release_us = $&release_us"
echo "bypass_timer_us = $&bypass_timer_us"
.endc
.end
