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

The core (eo_core: the three stages, the common-gate device, the sink with its replica and degeneration) is drawn in Magic and every row is signed on its extracted layout, with the bias block and the input resistor on their schematics. `signoff run signoff/eo_core.toml` checks DRC in Magic and KLayout, LVS in netgen, and the loop of the core alone. The table gives each row on the schematic and on the extracted core side by side.

<!-- results: begin -->
Worst figure of each row at each corner, schematic / extracted core, from signoff run at commit a065a27 (schematic) and signoff run at commit ee2b79f (extracted). The margin is that of the worst extracted figure to its limit.

| Row | Limit | Unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ss_1v62_85 | ff_1v62_85_rhigh | Margin |
|---|---|---|---|---|---|---|---|---|
| function_typical | 0.49 to 0.51 | mS | 0.4997 / 0.4997 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row | 0.00972 |
| function | 0.49 to 0.51 | mS | 0.4997 / 0.4997 | 0.5005 / 0.5005 | 0.4998 / 0.4998 | 0.4976 / 0.4976 | 0.5006 / 0.5006 | 0.00764 |
| noise | <= 30 | nV/rtHz | 21.7 / 21.74 | 18.46 / 18.56 | 24.56 / 24.57 | 23.64 / 23.75 | 23.52 / 23.51 | 5.43 |
| thd | <= -60 | dB | -71.68 / -71.2 | -72.9 / -72.31 | -71 / -70.58 | -68.83 / -68.28 | -68.62 / -68.29 | 8.28 |
| bandwidth | >= 50 | MHz | 727.3 / 617.9 | 798 / 684.9 | 685 / 591 | 636.1 / 556.1 | 633.1 / 548.2 | 498 |
| zvg | <= 4 | Ohm | 1.294 / 1.358 | 1.16 / 1.23 | 1.351 / 1.413 | 1.85 / 1.953 | 1.866 / 1.93 | 2.05 |
| phase_margin | >= 50 | deg | 65.49 / 64.12 | 69.29 / 68.12 | 60.44 / 58.87 | 65.88 / 64.71 | 65.05 / 63.62 | 8.87 |
| gm_trimmed | <= 1 | % | 0.2509 / 0.2558 | 0.2895 / 0.7257 | 0.2585 / 0.3129 | 0.5564 / 0.6282 | 0.3165 / 0.6527 | 0.274 |
| supply_current | <= 1.1 | mA | 0.9509 / 0.9509 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row | 0.149 |
| model_noise | <= 1.5 | dB | 0.7597 / 0.7605 | 0.7517 / 0.7482 | 0.7775 / 0.7821 | 0.735 / 0.7337 | 0.7403 / 0.7438 | 0.718 |
| gm_untrimmed (stretch) | reported | % | 0.2509 / 0.2558 | 9.152 / 9.15 | 12.88 / 12.94 | 14.51 / 14.51 | 15.81 / 15.81 | none |
| thd_10mhz (stretch) | <= -45 | dB | -51.46 / -50.91 | -52.68 / -52.01 | -50.76 / -50.29 | -48.68 / -48.05 | -48.43 / -48.02 | 3.02 |
| gm_drift (stretch) | <= 2 | % | 3.184 / 3.184 | 3.19 / 3.19 | 3.177 / 3.177 | 3.19 / 3.19 | 3.187 / 3.187 | -1.19 |
| gain_margin | >= 10 | dB | 14.7 / 15.95 | 14.83 / 16.38 | 14.84 / 15.5 | 16.32 / 17.48 | 16.27 / 17.08 | 5.5 |
| step_settling | <= 30 | ns | 3.525 / 5.595 | 4.275 / 3.855 | 7.035 / 7.865 | 3.995 / 8.075 | 7.125 / 8.475 | 21.5 |
| headroom | >= 0.15 | V | 0.2125 / 0.2125 | 0.1538 / 0.1544 | 0.1713 / 0.1692 | 0.1591 / 0.1575 | 0.1603 / 0.1598 | 0.0044 |
| recovery | <= 1000 | ns | 10.32 / 10.34 | 10.29 / 10.31 | 47.97 / 40.38 | 10.21 / 10.25 | 10.28 / 10.3 | 960 |
| recovery_low | <= 1000 | ns | 10.53 / 10.52 | 10.7 / 10.58 | 10.33 / 10.35 | 10.44 / 10.47 | 10.52 / 10.53 | 989 |
| idle_current | 0.665 to 0.735 | mA | 0.716 / 0.713 | 0.7129 / 0.6909 | 0.719 / 0.7177 | 0.7143 / 0.7103 | 0.7139 / 0.7121 | 0.0173 |
| model_noise_level | <= 30 | nV/rtHz | 19.88 / 19.92 | 16.93 / 17.03 | 22.46 / 22.45 | 21.72 / 21.83 | 21.6 / 21.58 | 7.55 |
| model_zvg_agreement (stretch) | reported | dB | 0.0075 / 0.0047 | 0.0061 / 0.0026 | 0.0108 / 0.0097 | 0.0102 / 0.0067 | 0.0109 / 0.0086 | none |
| model_thd_agreement (stretch) | reported | dB | 2.079 / 2.144 | 1.981 / 2.025 | 2.269 / 2.341 | 1.693 / 1.742 | 1.729 / 1.807 | none |
| model_thd_10mhz_agreement (stretch) | reported | dB | 2.394 / 2.48 | 2.348 / 2.408 | 2.498 / 2.588 | 2.068 / 2.138 | 2.088 / 2.191 | none |
| thd_mismatch | <= -60 | dB | not a corner of this row | not a corner of this row | not a corner of this row | -67.88 / -67.4 | not a corner of this row | 7.4 |
| phase_margin_mismatch | >= 50 | deg | not a corner of this row | not a corner of this row | 59.1 / 57.48 | not a corner of this row | not a corner of this row | 7.48 |
| gain_margin_mismatch | >= 10 | dB | not a corner of this row | not a corner of this row | 14.31 / 14.66 | not a corner of this row | not a corner of this row | 4.66 |
| swing_headroom | >= 0.15 | V | 0.2592 / 0.2592 | 0.1724 / 0.1706 | 0.2477 / 0.2475 | 0.1592 / 0.1576 | 0.2301 / 0.2316 | 0.0076 |
| stage3_split (stretch) | <= 5 | % | not a corner of this row | 22.8 / 23.11 | not a corner of this row | not a corner of this row | 4.236 / 4.405 | -18.1 |
| pd_supply_current | <= 10000 | nA | 16.69 / 17.52 | 0.04845 / 0.5665 | 3810 / 3967 | 62.32 / 60.46 | 3237 / 3370 | 6.03e+03 |
| pd_supply_current_typical | <= 1000 | nA | 16.69 / 17.52 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row | 982 |
| pd_leakage | <= 1000 | nA | 0.5459 / 0.8429 | 0.01904 / 0.3161 | 19.18 / 19.98 | 6.652 / 6.787 | 19.2 / 20 | 980 |
| wake_up | <= 10 | us | 4.57 / 4.62 | 5.563 / 5.586 | 4.2 / 4.191 | 5.231 / 5.255 | 5.142 / 5.178 | 4.41 |
| power_down | <= 1 | us | 0.008169 / 0.008745 | 0.009235 / 0.01001 | 0.007419 / 0.008163 | 0.01097 / 0.01138 | 0.008977 / 0.009483 | 0.989 |
<!-- results: end -->

The table is written by `make results` (tools/results_table.py) from the two runs' `spec/values.csv`. Rows below the stretch rows are the project's own: gain margin, step settling, headroom at three inputs, recovery, the idle current, the model's own noise figure and agreement rows, three rows that repeat thd, phase_margin and gain_margin with 30 mismatch samples at the corner where each is worst, the headroom at the bottom of a 10 MHz swing, the stage-3 pair split, and the power-down rows.

Spread over 30 mismatch samples on the extracted core, in the same run:

| Row | Corner | Lowest | Highest | Sigma |
|---|---|---|---|---|
| idle_current (mA) | tt_1v80_27 | 0.694 | 0.713 | 0.0050 |
| idle_current (mA) | ss_1v62_m40 | 0.691 | 0.709 | 0.0047 |
| idle_current (mA) | ff_1v98_85 | 0.697 | 0.718 | 0.0054 |
| idle_current (mA) | ss_1v62_85 | 0.694 | 0.710 | 0.0043 |
| idle_current (mA) | ff_1v62_85_rhigh | 0.696 | 0.712 | 0.0042 |
| thd_mismatch (dB) | ss_1v62_85 | -69.0 | -67.4 | 0.41 |
| phase_margin_mismatch (deg) | ff_1v98_85 | 57.5 | 60.4 | 0.83 |
| gain_margin_mismatch (dB) | ff_1v98_85 | 14.7 | 16.2 | 0.35 |

The idle bench also prints the output current's sensitivity to VDD, referred to the input over 0.5 mS. Over every corner and sample of the same run it is -36.8 to -37.2 dB at DC, which is the bench's bias source (10 MOhm to VDD, 7 uA/V at the output), and -52.2 to -53.8 dB at 1 MHz. doc/design_notes.rst gives the figure without that source.

The thinnest margins on the extracted core are the headroom (0.154 V at ss_1v62_m40, on a stage-3 follower source), the headroom at the bottom of a 10 MHz, 1 Vpp swing (0.158 V at ss_1v62_85, on the stage-3 output PMOS) and the trimmed transconductance (0.73% against 1% at ss_1v62_m40). The stretch row stage3_split is missed (23.1% at ss_1v62_m40 against 5%) and stands in signoff/pending with gm_drift, beside pd_events, the orders of events in which power-down does not yet hold (see Power-down).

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

`make sweep` compares THD from 100 kHz to 20 MHz and the trim yield over 300 mismatch samples. The datasheet gives its last run (make sweep at commit 4780201) in full. The model reads 1.7 to 3.3 dB better THD than the transistors at every corner and frequency, the most at 20 MHz. The trim yield at 1% is 100% of 300 samples on the transistors and in the model at tt_1v80_27 and at ff_1v62_85_rhigh, the corner that the model finds worst (0.72% at worst on the transistors).

## Layout

![eo_core layout](doc/eo_core_layout.png)

layout/eo_core.tcl draws the core in one Magic script (663 lines) from the kit's device generators, and `make layout` runs it. A handful of procedures draw a device once and read its shape, place a row of fingers from a pattern such as `D A16 B14 D` on one diffusion with its tap strip, tracks and gate lines, stack vias, draw the guard ring, and run tracks and pins. Each block is then a short list of rows and straps.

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

In the sign-off run at commit ee2b79f, `signoff run signoff/eo_core.toml` found no DRC error in Magic or KLayout, matched LVS, and held core_loop at 60.0 degrees or more over the five corners. The planted faults are all caught in the same runs: the sink-gate filter capacitor left out fails noise and, in the model, model_noise_level, Cm2 tied to v1 fails zvg, the model without its stage-1 term fails model_noise, the wake-up bypass removed fails wake_up, and the nb and pbf pins swapped fail LVS.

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

With pd high every tail, follower source, bias copy and the sink are off, the common-gate gate is held at vss, and IBIAS still flows into its pin. In eo_bias the three replica copies share one gate line, which a pass switch from nrep drives in normal mode and a long NMOS pulls to vss in power-down, so that no switch carries a copy's current. When pd falls, the sink-gate filter resistor is bypassed from nrep for 7.4 to 9.2 us, timed by an RC delay and two inverters inside eo_bias, so the 25 pF filter charges in a few microseconds rather than through its 1.2 MOhm.

| Row | Limit | Worst, extracted core | Corner |
|---|---|---|---|
| pd_supply_current, VDD current in power-down with IBIAS on | 10 uA | 3.97 uA | ff_1v98_85 |
| pd_supply_current_typical | 1 uA | 17.5 nA | tt_1v80_27 |
| pd_leakage, into out at 0.9 V and out of vin, vin at 0.5, 1.0 and 1.5 V | 1 uA | 20.0 nA | ff_1v62_85_rhigh |
| wake_up, pd falling to I_OUT within 1% of its settled value, vin at 1.0 V | 10 us | 5.59 us | ss_1v62_m40 |
| power_down, pd rising to I_OUT under 1 uA | 1 us | 0.011 us | ss_1v62_85 |

The figures are from signoff run at commit ee2b79f, and the results table above gives every corner. The datasheet plots the wake-up at every corner.

The mode holds only after a power-down of 10 us or more with IBIAS present, because the bypass is timed by an RC from the falling edge of pd alone and nothing senses the bias. Shorter pd pulses leave the timer short of its threshold after the sink gate has already been emptied, and a power-down with no bias leaves the output driven.

| Event, vin at 1.0 V | Wake-up to 1% over the five corners |
|---|---|
| pd high for 1 us | over 148 us (not settled at the end of the run, tt_1v80_27 and ss_1v62_m40) |
| pd high for 3 us | 103 to 146 us |
| pd high for 5 us | 29 to 97 us |
| pd high for 7 us | 4.2 to 43 us |
| pd high for 10 us | 4.2 to 5.5 us, as after a long power-down |

With pd low and the IBIAS pin open the output carries +188.3, -47.0 and -281.5 uA at vin of 0.5, 1.0 and 1.5 V (tt_1v80_27). Both come from `signoff sim` of variants of the pd_wake and pd_static decks on the schematic at commit b99f7fc, which are not yet benches of the project. Power-on with pd low and IBIAS arriving after pd falls also miss 10 us. These cases are W1 to W5 in doc/design_review.rst and stand open in signoff/pending as pd_events. Until the mode is mended, a system must hold pd high through power-on and while IBIAS settles, and for at least 10 us with IBIAS present before it releases pd, which is the order of events that the wake_up row covers.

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
make check                    # pytest, signoff run on each configuration, the pending list
```

The working day has five targets. Times are wall-clock on 8 cores, from runs at commits ee2b79f to 4780201, which have the same circuit and layout.

| Target | Needs | What it does | Time |
|---|---|---|---|
| `make sim CORNER=...` | nothing built | every bench at the corner on the schematic, JOBS at a time (default: the core count) with one ngspice thread each, every row with its mismatch samples, then one line a row and a count of rows met | about 30 s at tt_1v80_27 |
| `make pex CORNER=...` | `make layout` (run by the target) | the same on the extracted core | not timed since the model bench was added (about four minutes before) |
| `make model CORNER=...` | `make layout` | the model and model_thd benches at the corner: fitted parameters and the agreement of noise, Z_vg and THD with the transistors | about 90 s |
| `make sweep` | `make layout` | THD from 100 kHz to 20 MHz at every corner and trim yield over 300 samples at two corners, transistors against the model, written to doc/sweep.json | 22 minutes alone |
| `make datasheet` | the last `make check` (or `make signoff`), `make results` and `make sweep` | doc/datasheet.md and doc/plots/ from those runs | seconds |

Other targets:

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make layout` | draws eo_core from layout/eo_core.tcl into build/layout (Magic, GDS too) | seconds |
| `make blocks` | the short testbench of each block at the typical corner, and eo_output with the drawn length of diffusion | seconds |
| `make results` | every row with eo_core on its schematic, then the table above from that run and the last sign-off run | about two minutes |
| `make crossings` | the op, zvg and loop benches at 36 corner crossings, written to doc/crossings.rst | about 80 s |
| `make layout-png` | renders doc/eo_core_layout.png from the GDS | seconds |

The design has no logic, because the trim bits are static pins. There is therefore no RTL, no logic testbench and no OpenROAD flow.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE, and the levels above (eo_core, elastic_ohm) |
| layout/ | the Magic Tcl script that draws eo_core from the kit's device generators |
| bench/ | sign-off decks, command benches and the Python that they run, bench/blocks/ with each block's own testbench, and bench/drift_attempts/ with the drift compensation decks |
| elastic_ohm/ | product code: the trim solver and the error and noise model |
| tools/ | the scripts behind make results, crossings, sweep, datasheet and the plots |
| signoff/ | sign-off configurations (elastic_ohm, eo_core), the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, drift note, corner crossings, sweep results and the plots |
| tests/ | pytest tests, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
