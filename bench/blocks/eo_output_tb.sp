eo_output block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/eo_output.spice

* SOURCES
Vss vss 0 0
Vvin vin 0 1.0 ac 0
Vref vref 0 0.5
Vrail rail 0 1.8
Vadc adc 0 0.9

* INPUT RESISTOR AND ADC LOAD
* Both are noiseless so that the noise run sees the sink alone.
Rin vin vg 2k noisy=0
Rload out adc 100 noisy=0
Cload out 0 0.5p

* REPLICA FEED
* The bias current enters the replica as in the macro, and a plain link
* stands in for the sink-gate filter, which carries no DC current.
Ibias rail nrep 10u
Rlink nrep nsink 1 noisy=0

* GATE DRIVE
* The high-gain amplifier holds vg at vref. Its gain is set to zero for the open-loop run.
Egate gdrv 0 vref vg 1e4
Vgate gate gdrv 0 ac 0
Itest 0 vg 0 ac 0

Xdut out vg gate nsink nrep vss 0 eo_output

.control
set num_threads=1

foreach vmv 500 1000 1500
  let vin_dc = $vmv/1000
  alter Vvin dc = $&vin_dc
  alter @Egate[gain] = 1e4
  alter Vgate dc = 0
  alter Vgate ac = 0
  alter Itest ac = 0

* OPERATING POINT
  op
  let vgate = v(gate)
  let vg = v(vg)
  let vout = v(out)
  let gm = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmb = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let rsrc = 1/(gm + gmb)
  let isink = @m.xdut.xmsink.msky130_fd_pr__nfet_01v8_lvt[id]
  let vds_sink = @m.xdut.xmsink.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vds_replica = @m.xdut.xmrep.msky130_fd_pr__nfet_01v8_lvt[vds]
  let hr_cg = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let hr_sink = @m.xdut.xmsink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  compose hr values $&hr_cg $&hr_sink
  let hr_min = vecmin(hr)
  echo "vgate_vin$vmv = $&vgate"
  echo "vg_vin$vmv = $&vg"
  echo "vout_vin$vmv = $&vout"
  echo "gm_cg_vin$vmv = $&gm"
  echo "gmb_cg_vin$vmv = $&gmb"
  echo "rsrc_cg_vin$vmv = $&rsrc"
  echo "isink_vin$vmv = $&isink"
  echo "vds_sink_vin$vmv = $&vds_sink"
  echo "vds_replica_vin$vmv = $&vds_replica"
  echo "headroom_cg_vin$vmv = $&hr_cg"
  echo "headroom_sink_vin$vmv = $&hr_sink"
  echo "headroom_min_vin$vmv = $&hr_min"
  set vgate_dc = "$&vgate"

* OUTPUT TRANSIMPEDANCE
  alter Itest ac = 1
  ac lin 1 1e6 1e6
  let zout = mag(v(out))
  set zout_1meg = "$&zout"
  alter Itest ac = 0

* SINK NOISE
* With the ideal loop holding vg, the sink noise current is all that reaches out.
  alter Vvin ac = 1
  noise v(out) Vvin lin 1 1e6 1e6
  alter Vvin ac = 0
  let in_sink = onoise_spectrum/$zout_1meg
  echo "in_sink_1meg_vin$vmv = $&in_sink"

* FOLLOWER GAIN, LOOP OPEN
  alter @Egate[gain] = 0
  alter Vgate dc = $vgate_dc
  op
  let vg_open = v(vg)
  echo "vg_open_vin$vmv = $&vg_open"
  alter Vgate ac = 1
  ac lin 1 1e6 1e6
  let afol = mag(v(vg))/mag(v(gate))
  echo "follower_gain_1meg_vin$vmv = $&afol"
  destroy all
end
.endc

.end
