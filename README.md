# elastic-ohm

elastic-ohm is a trimmed 0.5 mS voltage-to-current converter hard macro on SKY130 for a receiver baseband. It drives the current-summing input of a continuous-time delta-sigma ADC (100 Ohm to 0.9 V in parallel with 0.5 pF). A segmented res_high_po resistor carries the input into a virtual ground, which a nested-Miller three-stage amplifier holds at VREF through a common-gate NMOS. A degenerated sink draws 0.7 mA from the virtual ground, so the output carries 0.7 mA minus (VIN - VREF) / R, and a 5-bit trim sets R to 2 kOhm after production test. A pd pin switches the macro off.

```
            trim[4:0]
               |
 VIN --[ eo_rin: 4 units || 16-unit string || 1,2,4,8,16-unit legs ]--+-- VG
                                                  switches at VG     |  |
                          +------------------------------------------+  |
                          | VGS (Kelvin)                                 |
    VREF -->[ eo_stage1 ]--V1-->[ eo_stage2 ]--V2-->[ eo_stage3 ]--V3--+  |
                                 Cm1 V3-V1, Cm2 V3-V2             gate |  |
 OUT (to the ADC) -------------------------- drain [ common-gate NMOS ] source
                                                                        |
                                      sink 0.7 mA, degenerated  <------+
 IBIAS 10 uA --> sink replica (1:70, beside the sink) --> [ eo_bias: replica copies, 1.2 MOhm / 25 pF sink-gate filter ]
```

## Results

The datasheet (doc/datasheet.md, written by `make datasheet`) gathers every figure with its source and run.

The core (eo_core: the three stages, the common-gate device, the sink with its replica and degeneration), the bias block (eo_bias: the replica copies, the sink-gate filter and the power-down sequencer) and the input resistor (eo_rin: the unit array and its trim switches) are drawn in Magic, and every row is signed on their extracted layouts. `signoff run signoff/eo_core.toml`, `signoff/eo_bias.toml` and `signoff/eo_rin.toml` check DRC in Magic and KLayout, LVS in netgen, and a row of each block alone. The table gives each row on the schematic and with the three blocks extracted, side by side.

<!-- results: begin -->
Worst figure of each row at each corner, schematic / extracted eo_core, eo_bias and eo_rin, from signoff run at commit ce43473 (schematic) and signoff run at commit ce43473 (extracted). The margin is that of the worst extracted figure to its limit.

| Row | Limit | Unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ss_1v62_85 | ff_1v62_85_rhigh | Margin |
|---|---|---|---|---|---|---|---|---|
| function_typical | 0.49 to 0.51 | mS | 0.4997 / 0.4997 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row | 0.00966 |
| function | 0.49 to 0.51 | mS | 0.4997 / 0.4997 | 0.5005 / 0.5005 | 0.4998 / 0.4997 | 0.4976 / 0.4976 | 0.5006 / 0.5006 | 0.00758 |
| noise | <= 30 | nV/rtHz | 21.68 / 21.71 | 18.46 / 18.52 | 24.56 / 24.57 | 23.63 / 23.7 | 23.51 / 23.53 | 5.43 |
| thd | <= -60 | dB | -71.68 / -71.2 | -72.9 / -72.36 | -71 / -70.56 | -68.83 / -68.31 | -68.62 / -68.27 | 8.27 |
| bandwidth | >= 50 | MHz | 734.5 / 627.7 | 805.2 / 693.4 | 693.3 / 611.7 | 642.8 / 553.7 | 640.5 / 547.8 | 498 |
| zvg | <= 4 | Ohm | 1.291 / 1.355 | 1.16 / 1.222 | 1.351 / 1.418 | 1.848 / 1.942 | 1.866 / 1.937 | 2.06 |
| phase_margin | >= 50 | deg | 65.63 / 64 | 69.4 / 67.92 | 60.52 / 58.77 | 65.94 / 64.54 | 65.13 / 63.61 | 8.77 |
| gm_trimmed | <= 1 | % | 0.297 / 0.2979 | 0.247 / 0.2763 | 0.3335 / 0.3043 | 0.629 / 0.6901 | 0.8225 / 0.8035 | 0.197 |
| supply_current | <= 1.1 | mA | 0.9679 / 0.9679 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row | 0.132 |
| model_noise | <= 1.5 | dB | 0.7601 / 0.7605 | 0.7516 / 0.7507 | 0.7776 / 0.7816 | 0.7343 / 0.7336 | 0.7399 / 0.7424 | 0.718 |
| gm_untrimmed (stretch) | reported | % | 0.297 / 0.2979 | 9.197 / 9.197 | 12.81 / 12.84 | 14.55 / 14.55 | 15.85 / 15.85 | none |
| thd_10mhz (stretch) | <= -45 | dB | -51.49 / -50.91 | -52.71 / -52.05 | -50.77 / -50.26 | -48.7 / -48.06 | -48.46 / -47.99 | 2.99 |
| gm_drift (stretch) | <= 2 | % | 3.153 / 3.153 | 3.216 / 3.212 | 3.169 / 3.166 | 3.216 / 3.212 | 3.186 / 3.221 | -1.22 |
| gain_margin | >= 10 | dB | 14.69 / 15.94 | 14.82 / 16.35 | 14.83 / 15.5 | 16.32 / 17.45 | 16.27 / 17.09 | 5.5 |
| step_settling | <= 30 | ns | 5.99 / 6.99 | 3.37 / 3.73 | 7.05 / 7.95 | 6.99 / 8.61 | 7.25 / 8.71 | 21.3 |
| headroom | >= 0.15 | V | 0.2125 / 0.2125 | 0.1538 / 0.1531 | 0.1713 / 0.1691 | 0.1591 / 0.1572 | 0.1603 / 0.1598 | 0.0031 |
| recovery | <= 1000 | ns | 10.2 / 10.18 | 10.21 / 10.2 | 28.77 / 29.94 | 10.19 / 10.18 | 10.24 / 10.23 | 970 |
| recovery_low | <= 1000 | ns | 10.46 / 10.47 | 10.53 / 10.53 | 10.29 / 10.25 | 10.44 / 10.43 | 10.51 / 10.51 | 989 |
| idle_current | 0.665 to 0.735 | mA | 0.716 / 0.713 | 0.7129 / 0.6909 | 0.719 / 0.7177 | 0.7143 / 0.7103 | 0.7139 / 0.7121 | 0.0173 |
| model_noise_level | <= 30 | nV/rtHz | 19.88 / 19.91 | 16.93 / 16.98 | 22.45 / 22.46 | 21.72 / 21.79 | 21.6 / 21.61 | 7.54 |
| model_zvg_agreement (stretch) | reported | dB | 0.0075 / 0.0047 | 0.0061 / 0.0027 | 0.0108 / 0.0096 | 0.0101 / 0.0067 | 0.0108 / 0.0086 | none |
| model_thd_agreement (stretch) | reported | dB | 2.081 / 2.144 | 1.981 / 2.036 | 2.269 / 2.332 | 1.694 / 1.748 | 1.73 / 1.8 | none |
| model_thd_10mhz_agreement (stretch) | reported | dB | 2.368 / 2.489 | 2.32 / 2.432 | 2.486 / 2.592 | 2.05 / 2.165 | 2.065 / 2.195 | none |
| thd_mismatch | <= -60 | dB | not a corner of this row | not a corner of this row | not a corner of this row | -68.15 / -67.46 | not a corner of this row | 7.46 |
| phase_margin_mismatch | >= 50 | deg | not a corner of this row | not a corner of this row | 59.14 / 57.87 | not a corner of this row | not a corner of this row | 7.87 |
| gain_margin_mismatch | >= 10 | dB | not a corner of this row | not a corner of this row | 14.3 / 14.91 | not a corner of this row | not a corner of this row | 4.91 |
| swing_headroom | >= 0.15 | V | 0.2591 / 0.2591 | 0.1723 / 0.1703 | 0.2477 / 0.2475 | 0.1592 / 0.1573 | 0.2301 / 0.2319 | 0.0073 |
| stage3_split (stretch) | <= 5 | % | not a corner of this row | 22.83 / 23.14 | not a corner of this row | not a corner of this row | 4.239 / 4.433 | -18.1 |
| pd_supply_current | <= 10000 | nA | 17.86 / 18.72 | 0.08009 / 0.6185 | 4007 / 4164 | 65.9 / 64.06 | 3347 / 3480 | 5.84e+03 |
| pd_supply_current_typical | <= 1000 | nA | 17.86 / 18.72 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row | 981 |
| pd_leakage | <= 1000 | nA | 0.5454 / 0.9265 | 0.01904 / 0.4001 | 19.15 / 20.07 | 6.643 / 6.9 | 19.16 / 20.08 | 980 |
| wake_up | <= 10 | us | 4.593 / 4.729 | 4.508 / 4.63 | 5.745 / 5.892 | 3.3 / 3.368 | 4.002 / 4.121 | 4.11 |
| wake_after_pulse | <= 10 | us | 4.593 / 4.722 | 2.824 / 2.963 | 5.731 / 5.875 | 2.474 / 2.528 | 4.012 / 4.135 | 4.13 |
| power_on | <= 10 | us | 0.8166 / 0.5655 | 3.544 / 3.67 | 0 / 0 | 1.6 / 1.648 | 0.08214 / 0.06484 | 6.33 |
| bias_late | <= 10 | us | 5.167 / 5.279 | 4.086 / 3.934 | 6.361 / 6.493 | 3.474 / 3.449 | 4.441 / 4.562 | 3.51 |
| no_bias_leakage | <= 1000 | nA | 0.454 / 0.8352 | 0.01881 / 0.3998 | 16.41 / 17.26 | 5.26 / 5.551 | 16.41 / 17.26 | 983 |
| wake_min_current | >= -1 | uA | -1.657 / -2.076 | -1.1 / -1.724 | -0.7945 / -1.792 | -1.228 / -2.014 | -0.7388 / -1.853 | -1.08 |
| power_down | <= 1 | us | 0.01244 / 0.01435 | 0.01628 / 0.01902 | 0.01064 / 0.01188 | 0.017 / 0.01917 | 0.01329 / 0.01506 | 0.981 |
<!-- results: end -->

The table is written by `make results` (tools/results_table.py) from the two runs' `spec/values.csv`. Rows below the stretch rows are the project's own: gain margin, step settling, headroom at three inputs, recovery, the idle current, the model's own noise figure and agreement rows, three rows that repeat thd, phase_margin and gain_margin with 30 mismatch samples at the corner where each is worst, the headroom at the bottom of a 10 MHz swing, the stage-3 pair split, and the power-down rows.

The benches of the macro drive it through bench/fixture.spice: VREF through 1 kOhm, VIN through 10 Ohm, VDD through 1 Ohm, and IBIAS from an ideal 10 uA source with 10 MOhm to VDD, with the ADC load on out. VREF drives the gates of the stage-1 and feedforward pairs, so its source shapes the loop near the gain-margin frequency: with a stiffer VREF source the gain margin reads lower and the phase margin higher than in the table, and the gain_margin row was still met at ff_1v98_85 (`signoff sim` of loop on the schematic with the 1 kOhm made 1 mOhm, at commit 621c952).

Spread over 30 mismatch samples with the three blocks extracted, in the same run:

| Row | Corner | Lowest | Highest | Sigma |
|---|---|---|---|---|
| idle_current (mA) | tt_1v80_27 | 0.694 | 0.713 | 0.0049 |
| idle_current (mA) | ss_1v62_m40 | 0.691 | 0.709 | 0.0047 |
| idle_current (mA) | ff_1v98_85 | 0.697 | 0.718 | 0.0053 |
| idle_current (mA) | ss_1v62_85 | 0.694 | 0.710 | 0.0042 |
| idle_current (mA) | ff_1v62_85_rhigh | 0.696 | 0.712 | 0.0042 |
| thd_mismatch (dB) | ss_1v62_85 | -69.1 | -67.5 | 0.38 |
| phase_margin_mismatch (deg) | ff_1v98_85 | 57.9 | 60.7 | 0.74 |
| gain_margin_mismatch (dB) | ff_1v98_85 | 14.9 | 16.3 | 0.35 |

The idle bench also prints the output current's sensitivity to VDD, referred to the input over 0.5 mS. Over every corner and sample of the same run it is -36.8 to -37.2 dB at DC, which is the bench's bias source (10 MOhm to VDD, 7 uA/V at the output), and -47.4 to -49.2 dB at 1 MHz (-49.0 to -52.4 dB on the schematic). At 1 MHz it was -52.2 to -53.8 dB in the sign-off run at commit ee2b79f, before the power-down sequencer; the drawn eo_rin is not the cause, because eo_rin on its schematic reads -48.30 dB at tt_1v80_27 against -48.13 dB extracted (`signoff sim` of idle without samples, working copy after commit ce43473). Design review W7 holds it open. doc/design_notes.rst gives the figure without that source.

The thinnest margins with the three blocks extracted are the headroom (0.153 V at ss_1v62_m40, on a stage-3 follower source), the headroom at the bottom of a 10 MHz, 1 Vpp swing (0.157 V at ss_1v62_85, on the stage-3 output PMOS) and the trimmed transconductance (0.80% against 1% at ff_1v62_85_rhigh, in one of 30 samples). The stretch rows stage3_split (23.1% at ss_1v62_m40 against 5%) and gm_drift (3.22% against 2%, see Transconductance drift) are missed and stand in signoff/pending. wake_min_current is missed at every corner (-2.08 uA at worst against -1 uA) and stands in signoff/pending (see Power-down).

`make crossings` runs the op, zvg and loop benches at 36 crossings of process, temperature, supply and passives, on the schematic (about 80 s on 8 cores; not part of CI). Its last run, at commit 9ebaa42, is in doc/crossings.rst: every crossing meets the headroom, zvg and margin rows (0.153 V, 1.87 Ohm, 59.5 degrees and 12.3 dB at worst), and the trim codes run from 1 to 30.

## Error and noise model

elastic_ohm/model.py holds the model as its equations. The loop gain is the nested Miller transfer function of the three stages, with the drawn Miller capacitors, a parasitic pole and the stage-1 mirror's pole-zero doublet, times the gain of the common-gate device as a follower. Z_vg is the impedance at vg with the loop open over 1 + T. THD is the V_GS of the common-gate device against its current, taken from a slow input ramp, reaching vg through the follower and held down by 1 + T at each harmonic, together with the resistor's own curve and the sink's output conductance. The noise is the sum of the input resistor, the sink channel and its degeneration, the sink gate (the bias block's noise through its filter) and the amplifier's input noise (stage-1 pair and loads, thermal and flicker). The trim yield comes from the unit-resistor mismatch of the kit's res_high_po model card, the corner's unit resistance, the switch loss and the 6.25 uS step of the code.

The model bench (bench/model.py, `make model CORNER=...`) fits the parameters at each corner from block runs that simulate $SIGNOFF_NETLIST, so it sees the extracted core, and compares the model's noise and Z_vg with the transistors. The model_thd bench runs the same fit and compares THD at 1 and 10 MHz, so that the noise rows and their planted faults run without the two long transients. A feedforward term gm_ff in the loop gain's numerator follows the stage-2 feedforward pair. Figures from signoff run at commit ee2b79f (extracted core):

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ss_1v62_85 | ff_1v62_85_rhigh |
|---|---|---|---|---|---|
| input noise at 1 MHz, model (nV/rtHz) | 19.92 | 17.03 | 22.45 | 21.83 | 21.58 |
| input noise at 1 MHz, transistors (nV/rtHz) | 21.74 | 18.56 | 24.57 | 23.75 | 23.51 |
| model_noise, difference (dB, limit 1.5) | 0.76 | 0.75 | 0.78 | 0.73 | 0.74 |
| Z_vg at 1 MHz, difference (dB) | 0.005 | 0.003 | 0.010 | 0.007 | 0.009 |
| THD at 1 MHz, difference (dB) | 2.14 | 2.03 | 2.34 | 1.74 | 1.81 |
| THD at 10 MHz, difference (dB) | 2.48 | 2.41 | 2.59 | 2.14 | 2.19 |

The planted fault model_reads_low (the stage-1 term left out of the model's sum) fails model_noise, and filter_cap_open_model (the sink-gate filter capacitor left unconnected) fails model_noise_level, the project row that holds the model's own noise prediction to 30 nV/rtHz, in the same sign-off run.

`make sweep` compares THD from 100 kHz to 20 MHz and the trim yield over 300 mismatch samples. The datasheet gives its last run (make sweep at commit ce43473, the three blocks extracted) in full. The model reads 1.7 to 3.3 dB better THD than the transistors at every corner and frequency, the most at 20 MHz. The trim yield at 1% is 100% of 300 samples on the transistors and in the model at tt_1v80_27 (0.39% at worst on the transistors) and at ff_1v62_85_rhigh, the corner that the model finds worst (0.81% at worst on the transistors).

## Transconductance drift

The code is trimmed at 27 C and held, and the res_high_po units rise 514 ppm/K, so the transconductance drifts about 3.2% from -40 to 85 C against the 2% of the stretch row gm_drift. A unit compensated by a res_xhigh_po_5p73 segment of 5.5 um in series with a 33.66 um strip drifts 0.91 to 1.43% at the five corners on either of the kit's two body coefficients of res_xhigh_po, which disagree by about 1000 ppm/K (`make drift` at commit ce43473, doc/drift.rst). It is held back from eo_rin: the combined library that sign-off loads drops that coefficient, and its model of the segment gave the macro false operating points, with a segment at hundreds of volts, in the trim, drift, no_bias and model benches (sign-off run at commit bb70529; five solver settings tried, doc/design_notes.rst). gm_drift stands in signoff/pending with a reason that starts with 'tool:'.

## Layout

![eo_core layout](doc/eo_core_layout.png)

layout/eo_core.tcl (431 lines) draws the core, layout/eo_bias.tcl (542 lines) the bias block and layout/eo_rin.tcl (230 lines) the input resistor, all from the kit's device generators and from the procedures in layout/procs.tcl (249 lines), and `make layout` runs the three. The procedures draw a device once and read its shape, place a row of fingers from a pattern such as `D A16 B14 D` on one diffusion with its tap strip, tracks and gate lines, stack vias, draw the guard ring, and run tracks and pins. Each block is then a short list of rows and straps.

| Block | Arrangement |
|---|---|
| eo_stage1 | PMOS pair folded into two rows, `D A16 B14 D` and `D B16 A14 D`, around the NMOS mirror `D B A A B D`, with the tail `E T6 E` beside the mirror in the pair's n-well; the inputs enter at the left end, next to vg |
| eo_stage2 | both tails on one diffusion (`E T6 U6 T6 E`), the feedforward pair (`D F2 G2 F2 G4 F2 D`) beside the input pair (`D A4 B8 A8 B8 A4 D`) so that their drain tracks run on from one to the other, and the mirror above; the stage-3 followers stand beside the mirror |
| eo_stage3 | six tail rows of 20 fingers, the input pair in two crossed rows, the mirror load, the power-down switches of f2 and f2r, and the follower sources, with the v3 tracks next to the common-gate strap |
| eo_output | the 41-unit res_high_po array (degeneration, with the replica and shift units at its centre and a dummy at each end), four sink rows of `D K36 D` (one of them `D K16 D`, the replica island, `D K16 D`), and the 60-finger common-gate device with its power-down switch |
| Cm1, Cm2 | above stage 3, v3 on their bottom plates from the gate strap |

The replica's two fingers sit between five dummies on each side on a diffusion of their own, at the centre of the replica row, so that their length of diffusion matches the sink's inner fingers. Extraction carries no sa or sb, so a block bench shows it (bench/blocks/eo_output_lod_tb.sp, in `make blocks` and tests/test_lod.py): at the typical corner the sink draws 0.699 mA with the length-of-diffusion parameters and 0.697 mA without, and 0.752 mA with the replica on isolated one-finger diffusions as first drawn.

| Figure | First drawn core (sign-off run at commit f3c7acc) | Redrawn core (sign-off run at commit ee2b79f) |
|---|---|---|
| area | 55,571 um2 | 20,809 um2 |
| script | 1,694 lines | 663 lines |
| core_loop phase margin at ff_1v98_85, 1.5 V, schematic / extracted | 58.7 / 53.0 degrees | 62.3 / 60.6 degrees |
| vgs pin to vg pin | 390 um | 4.1 um |

The schematic phase margins of core_loop come from `signoff sim` of core_loop with `--schematic` at ff_1v98_85, and the pin distance from the labels of the drawn cell.

![eo_bias layout](doc/eo_bias_layout.png)

eo_bias (146.3 by 140.5 um, 20,549 um2) stands in four parts. The res_high_po_0p35 units of the two timers, the sink-gate filter and the supply check form one array with a dummy at each end, on the left. The 25 pF filter capacitor fills six rows in the middle under the timer and ramp capacitors. On the right, the res_high_po_1p41 degeneration units form a second array under one row of the five replica copies (the three bias copies, the detector and the supply check), each copy between dummies on its own diffusion, with the pb, pbf and nb diodes, the fill source, the wake-up switches and the decaps above. The sequencer's logic stands in one line along the top over a metal2 channel with a track for each net. `signoff run signoff/eo_bias.toml` checks DRC in Magic and KLayout, LVS, and the noise at the sink gate of eo_bias alone at 1 MHz (row sink_gate_noise, 1.5 nV/rtHz), and reports its detector threshold and timer lengths. In the sign-off run at commit af2a80f it passed DRC and LVS with a sink-gate noise of 0.60 to 0.83 nV/rtHz; the reported figures come from the run of signoff/eo_bias.toml at commit 5704adb (below, under Power-down).

![eo_rin layout](doc/eo_rin_layout.png)

eo_rin (103.6 by 68.3 um, 7,081 um2) is one row of 53 res_high_po_1p41 strips, the 51 units and a dummy at each end. Each leg is split into two mirrored halves about the centre column, which holds trim leg 4, so every leg's centroid sits at the centre of the row; series units are joined at alternate ends, and each leg crosses between its halves once. The five switches stand on one diffusion under the row, under a metal4 vg bus, and the Kelvin tap for the core's sense input leaves the bus as a second vg pin where the main leg, the string and the switches have all joined. `signoff run signoff/eo_rin.toml` checks DRC in Magic and KLayout, LVS, and the row trim_step on eo_rin alone: each trim bit's conductance step within half an LSB of its binary weight, with 30 mismatch samples at every corner. In the run of signoff/eo_rin.toml at commit 4d17214 it passed DRC in Magic and KLayout and matched LVS (51 resistors, 5 switches), and trim_step read 0.062 to 0.063 LSB at worst over the 30 samples at each corner.

In the sign-off run at commit ee2b79f, `signoff run signoff/eo_core.toml` found no DRC error in Magic or KLayout, matched LVS, and held core_loop at 60.0 degrees or more over the five corners. In the sign-off run at commit af2a80f the planted faults inside eo_bias patch its layout script and its schematic alike: the sink-gate filter capacitor left out fails noise and, in the model, model_noise_level, and the wake-up bypass removed fails power_on. Cm2 tied to v1 fails zvg, the model without its stage-1 term fails model_noise, and the nb and pbf pins swapped fail LVS. The bias detector tied to "present" is not caught (signoff/pending), because the pdc ramp draws its current from nb and holds the core without IBIAS on its own.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply |
| vss | supply | 0 V | ground, substrate |
| vin | input | 0.5 to 1.5 V | signal input, transconductance measured against this pin |
| vref | input | 0.5 V | virtual-ground reference (gate input, drives no current) |
| ibias | input | 10 uA into the pin | bias reference |
| out | output | 0.83 to 0.88 V | output current, 0.2 to 0.7 mA into the pin |
| trim0 to trim4 | input | 0 or vdd | static trim code, trim4 is the MSB |
| pd | input | 0 or vdd | power-down, active high |

## Power-down

With pd high every tail, follower source, bias copy and the sink are off, the common-gate gate and the sink gate are held at vss, and IBIAS may keep flowing into its pin. The macro runs only while pd is low, IBIAS is present and VDD is up. eo_bias makes en from the three: a bias detector (a replica copy against a weak pull-up) and a supply check (a resistor current mirrored four times against a replica copy, near 1.3 V at tt_1v80_27, 1.45 V at ss_1v62_m40 and 1.05 V at ff_1v98_85) give the last two. While en is low, every pull-down of the power-down mode holds and both timers are emptied. When en rises, a source of four pn units fills the 25 pF sink-gate filter for 1.0 to 1.4 us, the filter resistor is bypassed from nrep, and pdc, the core's power-down line, falls along a ramp of about 0.13 V/us so that the common-gate device takes over gradually. A second timer, started once pdc is below mid-supply, opens the bypass 1.3 to 1.7 us later. A long power-down, a short pulse, power-on by a 5 us VDD ramp from zero and a late IBIAS therefore give the same wake-up. Power-on with a 0.1 us or a 100 us VDD ramp is slower: the output is not within 1% of its settled value 10 us after the ramp ends, and no row bounds it (`signoff sim` on the schematic of a copy of the power_on deck with only the ramp changed, 100 us at tt_1v80_27 and 0.1 us at ff_1v98_85, at commit 621c952).

| Row | Limit | Worst, schematic / extracted | Corner (extracted) |
|---|---|---|---|
| pd_supply_current, VDD current in power-down with IBIAS on | 10 uA | 4007 / 4164 nA | ff_1v98_85 |
| pd_supply_current_typical, the same at tt_1v80_27 | 1 uA | 17.9 / 18.7 nA | tt_1v80_27 |
| pd_leakage, into out at 0.9 V and out of vin, pd high, vin at 0.5, 1.0 and 1.5 V | 1 uA | 19.2 / 20.1 nA | ff_1v62_85_rhigh |
| power_down, pd rising to I_OUT under 1 uA | 1 us | 0.0170 / 0.0192 us | ss_1v62_85 |
| wake_up, pd falling after a long power-down to I_OUT within 1%, vin at 0.5, 1.0 and 1.5 V | 10 us | 5.75 / 5.89 us | ff_1v98_85 |
| wake_after_pulse, the same after pd pulses of 0.1, 0.3, 1 and 3 us | 10 us | 5.73 / 5.88 us | ff_1v98_85 |
| power_on, end of a 5 us VDD ramp from zero, pd low, to I_OUT within 1% | 10 us | 3.54 / 3.67 us | ss_1v62_m40 |
| bias_late, IBIAS rising 0, 4 or 8 us after pd falls, from its rise to I_OUT within 1% | 10 us | 6.36 / 6.49 us | ff_1v98_85 |
| no_bias_leakage, into out and out of vin, pd low, IBIAS pin open | 1 uA | 16.4 / 17.3 nA | ff_1v98_85 |
| wake_min_current, lowest output current in a wake-up under a 1 Vpp, 10 MHz input | -1 uA or more | -1.66 / -2.08 uA | tt_1v80_27 |

The figures are from the sign-off runs at commit ce43473 on the schematic and with the three blocks extracted, and the results table above gives every corner. The lowest output current in each order of events, from the extracted run:

| Event, lowest output current (uA) | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ss_1v62_85 | ff_1v62_85_rhigh |
|---|---|---|---|---|---|
| long power-down | -0.49 | -0.58 | -0.32 | -1.62 | -0.27 |
| pd pulse of 0.1 to 3 us | -0.35 | -0.56 | -0.34 | -0.49 | -0.27 |
| power-on, 5 us VDD ramp | -1.19 | -4.95 | -0.72 | -1.31 | -0.98 |
| IBIAS 0 to 8 us late | -0.31 | -0.56 | -0.30 | -0.24 | -0.24 |
| long power-down, 1 Vpp at 10 MHz | -2.08 | -1.72 | -1.79 | -2.01 | -1.85 |

The detector threshold and the timers, from `signoff sim signoff/eo_bias.toml bias_timing --schematic` at each corner and the run of signoff/eo_bias.toml at commit 5704adb (extracted). The threshold comes from a DC sweep of IBIAS upward from zero. It moves with extraction by up to 0.6 uA, which capacitance cannot do in a DC sweep; the sequencer feeds back on nrep through the copies' gate switches, and the sweep has not been run downward to look for hysteresis. It stays between 0.75 and 2.6 uA against the 10 uA of IBIAS.

| eo_bias alone, schematic / extracted | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ss_1v62_85 | ff_1v62_85_rhigh |
|---|---|---|---|---|---|
| IBIAS at which the detector reads present (uA) | 1.29 / 1.70 | 1.14 / 1.12 | 2.60 / 1.99 | 0.75 / 1.15 | 1.40 / 1.30 |
| fill timer, en to a (us) | 1.04 / 1.06 | 0.98 / 1.03 | 1.00 / 1.03 | 1.30 / 1.33 | 1.36 / 1.39 |
| en to rel, pdc past mid-supply (us) | 6.73 / 6.82 | 7.31 / 7.42 | 6.70 / 6.80 | 6.42 / 6.50 | 5.43 / 5.52 |
| bypass timer, rel to b (us) | 1.31 / 1.34 | 1.26 / 1.31 | 1.36 / 1.39 | 1.60 / 1.64 | 1.70 / 1.73 |

The output sources up to 2.08 uA against the -1 uA of wake_min_current while the common-gate device turns on under a 1 Vpp, 10 MHz input, and the row stands in signoff/pending with the seven attempts in doc/design_notes.rst. During power-on by the 5 us VDD ramp of the power_on row the core starts while VDD is still near 1.3 V and the output sources up to 4.95 uA for about 0.1 us, which no row bounds; on the 0.1 us ramp of the run above it sources more. While the common-gate device takes over, the output overshoots to up to 1.7 times its settled current and rings at 40 to 90 MHz for 0.2 to 0.5 us (W6 in doc/design_review.rst, open). The datasheet plots the four orders of events at the corner where the slowest of them settles last.

## Trim

The tester reads the output current with code 0 in force at 0.7 V and 1.5 V on the vin pin, and the solver prints the code that brings the conductance closest to 0.5 mS, with the levels of trim4 down to trim0.

```
$ python -m elastic_ohm.trim tester.csv
code 23 (trim4..trim0 = 10111)
```

`make sim` and `make check` install the package into build/venv, so `build/venv/bin/python -m elastic_ohm.trim` runs from any folder. Without that environment, PYTHONPATH must point to the repository root, or the script can be run as `python elastic_ohm/trim.py tester.csv`.

A file holds the two readings of one part and is at most 64 kB. It is UTF-8 text (a byte-order mark is allowed) with one header line and comma-separated fields, and numbers take a point as the decimal mark. Lines starting with `#` and blank lines are skipped. Header names are read without regard to case or surrounding spaces, and columns other than the three below are ignored.

| Column | Unit | Contents |
|---|---|---|
| vin_v | V | voltage measured at the vin pin (not the source setting), within 0.05 V of 0.7 V or 1.5 V |
| iout_a | A | output current, positive into the out pin |
| code | | trim code during the reading, which must be 0 |

A refused file gets exactly one line on stderr, starting with `trim:`. The solver refuses:

- a file it cannot read, a file over 64 kB, or text that is not UTF-8
- a required column that is missing or appears twice
- a missing or extra reading, a non-number, a non-finite value or a code other than 0
- a decimal comma, or fields separated by semicolons or tabs
- currents that look like mA (10 mA to 10 A) or are both negative, because rescaling or flipping them would hide a wrong tester setup
- a 1.5 V reading under 0.1 mA (a clipped output)
- a resistance outside 0.8125 to 1.20 of nominal

| Exit status | Meaning |
|---|---|
| 0 | code printed on stdout |
| 1 | file refused |
| 2 | usage error, such as an unknown option |

`-h` or `--help` prints the usage and the file format.

## Working with the project

The project needs ngspice 45, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with its venv module, and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Both commands below make their own Python environment in build/venv on first use, from `requirements.txt` (numpy, scipy, matplotlib and pytest) and the project's own package, so a fresh clone needs nothing else.

```
make sim CORNER=tt_1v80_27    # every bench at one corner, every block on its schematic
make check                    # pytest, signoff run on each configuration, make drift, the pending list
```

`make check` took 21 min 48 s in the clean-clone CI at commit af2a80f on 8 cores, 17 min of it in the spec check of signoff/elastic_ohm.toml.

The working day has five targets. Times are wall-clock on 8 cores, from runs at commits ee2b79f to 4780201, which have the same circuit and layout.

| Target | Needs | What it does | Time |
|---|---|---|---|
| `make sim CORNER=...` | nothing built | every bench at the corner on the schematic, JOBS at a time (default: the core count) with one ngspice thread each, every row with its mismatch samples, then one line a row and a count of rows met | about 30 s at tt_1v80_27 |
| `make pex CORNER=...` | `make layout` (run by the target) | the same with eo_core, eo_bias and eo_rin extracted | not timed since the model bench was added (about four minutes before) |
| `make model CORNER=...` | `make layout` | the model and model_thd benches at the corner: fitted parameters and the agreement of noise, Z_vg and THD with the transistors | about 90 s |
| `make sweep` | `make layout` | THD from 100 kHz to 20 MHz at every corner and trim yield over 300 samples at two corners, transistors against the model, written to doc/sweep.json | 22 minutes alone |
| `make datasheet` | the last `make check` (or `make signoff`), `make results` and `make sweep` | doc/datasheet.md and doc/plots/ from those runs | seconds |

Other targets:

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make layout` | draws eo_core, eo_bias and eo_rin from layout/eo_core.tcl, eo_bias.tcl and eo_rin.tcl into build/layout (Magic, GDS too), and stops on a contact or via that the kit left out | seconds |
| `make drift` | the drift of eo_rin as drawn and with its res_xhigh_po compensation, on the kit's ngspice library with both body coefficients of res_xhigh_po and on the combined library, at the five corners (part of `make check`) | about 20 s |
| `make blocks` | the short testbench of each block at the typical corner, and eo_output with the drawn length of diffusion | seconds |
| `make results` | every row with every block on its schematic, then the table above from that run and the last sign-off run | about two minutes (124 s at commit 5704adb) |
| `make crossings` | the op, zvg and loop benches at 36 corner crossings, written to doc/crossings.rst | about 80 s |
| `make layout-png` | renders doc/eo_core_layout.png, doc/eo_bias_layout.png and doc/eo_rin_layout.png from the GDS | seconds |

The design has no logic, because the trim bits are static pins. There is therefore no RTL, no logic testbench and no OpenROAD flow.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE, and the levels above (eo_core, elastic_ohm) |
| layout/ | the Magic Tcl scripts that draw eo_core, eo_bias and eo_rin from the kit's device generators, and the procedures that they share |
| bench/ | sign-off decks, command benches and the Python that they run, bench/drift_kit.py (make drift), and bench/blocks/ with each block's own testbench |
| elastic_ohm/ | product code: the trim solver and the error and noise model |
| tools/ | the scripts behind make results, crossings, sweep, datasheet and the plots |
| signoff/ | sign-off configurations (elastic_ohm, eo_core, eo_bias, eo_rin), the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, drift note, corner crossings, sweep results and the plots |
| tests/ | pytest tests, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
