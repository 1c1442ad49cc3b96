# elastic-ohm

elastic-ohm is a trimmed 0.5 mS voltage-to-current converter hard macro on SKY130 for a receiver baseband. It drives the current-summing input of a continuous-time delta-sigma ADC (100 Ohm to 0.9 V in parallel with 0.5 pF). A segmented res_high_po resistor carries the input into a virtual ground, which a nested-Miller three-stage amplifier holds at VREF through a common-gate NMOS. A degenerated sink draws 0.7 mA from the virtual ground, so the output carries 0.7 mA minus (VIN - VREF) / R, and a 5-bit trim sets R to 2 kOhm after production test.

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

The core (eo_core: the three stages, the common-gate device, the sink with its replica and degeneration) is drawn in Magic and every row is signed on its extracted layout, with the bias block and the input resistor on their schematics. `signoff run signoff/eo_core.toml` checks DRC in Magic and KLayout, LVS in netgen, and the loop of the core alone. The table gives each row on the schematic and on the extracted core side by side.

<!-- results: begin -->
Worst figure of each row at each corner, on the schematic, from `signoff run signoff/elastic_ohm.toml` at commit 6b78f1f.

| Row | Limit | Unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ss_1v62_85 | ff_1v62_85_rhigh |
|---|---|---|---|---|---|---|---|
| function_typical | 0.49 to 0.51 | mS | 0.4998 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row |
| function | 0.49 to 0.51 | mS | 0.4998 | 0.5006 | 0.4998 | 0.4977 | 0.5007 |
| noise | <= 30 | nV/rtHz | 21.3 | 18.17 | 24.09 | 23.12 | 23.03 |
| thd | <= -60 | dB | -70.35 | -71.48 | -69.53 | -67.2 | -66.61 |
| bandwidth | >= 50 | MHz | 839.5 | 927.1 | 791 | 729.8 | 722.7 |
| zvg | <= 4 | Ohm | 1.511 | 1.361 | 1.625 | 2.192 | 2.345 |
| phase_margin | >= 50 | deg | 61.45 | 63.82 | 57.15 | 64.25 | 64.49 |
| gm_trimmed | <= 1 | % | 0.2564 | 0.3406 | 0.2393 | 0.7051 | 0.3507 |
| supply_current | <= 1.1 | mA | 0.8669 | not a corner of this row | not a corner of this row | not a corner of this row | not a corner of this row |
| model_noise | <= 1.5 | dB | not measured | not measured | not measured | not measured | not measured |
| gm_untrimmed (stretch) | reported | % | 0.2564 | 9.158 | 12.88 | 14.51 | 15.81 |
| thd_10mhz (stretch) | <= -45 | dB | -45.08 | -46.13 | -44.32 | -43.18 | -42.8 |
| gm_drift (stretch) | <= 2 | % | 3.184 | 3.19 | 3.177 | 3.19 | 3.187 |
| gain_margin | >= 10 | dB | 15.85 | 17.71 | 13.95 | 15.27 | 14.98 |
| step_settling | <= 30 | ns | 19.34 | 7.075 | 19.23 | 25.41 | 25.09 |
| headroom | >= 0.15 | V | 0.2125 | 0.1788 | 0.1715 | 0.1619 | 0.1568 |
| recovery | <= 1000 | ns | 19.16 | 2.195 | 136.6 | 2.997 | 3.208 |
| recovery_low | <= 1000 | ns | 2.131 | 2.467 | 1.569 | 2.738 | 2.804 |
| idle_current | 0.665 to 0.735 | mA | 0.7198 | 0.7163 | 0.7234 | 0.7174 | 0.7169 |
| thd_mismatch | <= -60 | dB | not a corner of this row | not a corner of this row | not a corner of this row | -66.39 | not a corner of this row |
| phase_margin_mismatch | >= 50 | deg | not a corner of this row | not a corner of this row | 56.6 | not a corner of this row | not a corner of this row |
| gain_margin_mismatch | >= 10 | dB | not a corner of this row | not a corner of this row | 13.51 | not a corner of this row | not a corner of this row |
<!-- results: end -->

The table is written by `tools/results_table.py` from the run's `spec/values.csv`. Rows below the stretch rows are the project's own: gain margin, step settling, headroom, recovery, the idle current, and three rows that repeat thd, phase_margin and gain_margin with 30 mismatch samples at the corner where each is worst.

Spread over 30 mismatch samples in the same run:

| Row | Corner | Lowest | Highest | Sigma |
|---|---|---|---|---|
| idle_current (mA) | tt_1v80_27 | 0.692 | 0.720 | 0.0069 |
| idle_current (mA) | ss_1v62_m40 | 0.690 | 0.716 | 0.0066 |
| idle_current (mA) | ff_1v98_85 | 0.694 | 0.723 | 0.0074 |
| idle_current (mA) | ss_1v62_85 | 0.693 | 0.717 | 0.0061 |
| idle_current (mA) | ff_1v62_85_rhigh | 0.693 | 0.717 | 0.0060 |
| thd_mismatch (dB) | ss_1v62_85 | -68.0 | -66.4 | 0.45 |
| phase_margin_mismatch (deg) | ff_1v98_85 | 56.6 | 57.8 | 0.30 |
| gain_margin_mismatch (dB) | ff_1v98_85 | 13.5 | 14.4 | 0.22 |

The idle bench also prints the output current's sensitivity to VDD, referred to the input over 0.5 mS. Over every corner and sample of the same run it is -36.9 to -37.4 dB at DC, which is the bench's bias source (10 MOhm to VDD, 7 uA/V at the output), and -53.6 to -55.4 dB at 1 MHz. doc/design_notes.rst gives the figure without that source.

`make crossings` runs the op, zvg and loop benches at 36 crossings of process, temperature, supply and passives (under five minutes on 8 cores; not part of CI). Its last run, at commit 6b78f1f, is in doc/crossings.rst: every crossing meets the headroom, zvg and margin rows, and the trim codes run from 1 to 30.

## Layout

![eo_core layout](doc/eo_core_layout.png)

layout/eo_core.tcl draws the core in one Magic script from the kit's device generators, and `make layout` runs it. The four blocks stand in a row with their tops aligned, and every net between them runs on its own metal4 track above the row, with a metal3 stub from each pin. Every port of eo_core is labelled on its track in the top cell, and vg and vgs are separate pins.

| Block | Arrangement |
|---|---|
| eo_stage1, eo_stage2 | PMOS pair on one diffusion as A B B A with a dummy at each end, tail beside it in the same n-well ring; NMOS mirror as dummy A B B A dummy in a p+ ring. Cm2 and Cm1 stand beside stage 2 |
| eo_stage3 | mirror load, input pair, followers and follower sources each as dummy A B B A dummy, followers and sources in one n-well ring, tail in six rows of 20 fingers |
| eo_output | sink and replica in two rows of dummy, 35 sink, 1 replica, 35 sink, dummy fingers, with the replica fingers facing each other at the array's centre; the replica's two source units in the middle of the 35 degeneration units, in one resistor row with dummies at its ends; common-gate device of 60 fingers in its own p+ ring |

In the sign-off run at commit 7921772, `signoff run signoff/eo_core.toml` found no DRC error in Magic or KLayout, matched LVS, gave an area of 55,571 um2, and held the core's own loop (core_loop) at 53.0 degrees or more over the five corners. The planted faults are all caught: the sink-gate filter capacitor left out fails noise, Cm2 tied to V1 fails zvg, and two swapped port labels fail LVS.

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

## Trim

The tester reads the output current with code 0 in force at 0.7 V and 1.5 V on the vin pin, and `python -m elastic_ohm.trim tester.csv` prints the code. The file has the columns vin_v, iout_a and code. The solver refuses a file with a missing or extra reading, a non-number, a code other than 0, a 1.5 V reading under 0.1 mA (a clipped output) or a resistance outside 0.8125 to 1.20 of nominal.

## Working with the project

The project needs ngspice 45, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with its venv module, and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Both commands below make their own Python environment in build/venv on first use, from `requirements.txt` (pytest for now, numpy and scipy once the error and noise model imports them), so a fresh clone needs nothing else.

```
make sim CORNER=tt_1v80_27    # every bench at one corner, eo_core on its schematic
make check                    # pytest, signoff run on each configuration, the pending list
```

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make layout` | draws eo_core from layout/eo_core.tcl into build/layout (Magic, GDS too) | seconds |
| `make pex CORNER=ff_1v98_85` | the benches of `make sim` on the extracted core | about a minute |
| `make blocks` | the short testbench of each block at the typical corner | seconds |
| `make results` | every row with eo_core on its schematic, then the table below from that run and the last sign-off run | about two minutes |
| `make crossings` | the op, zvg and loop benches at 36 corner crossings, written to doc/crossings.rst | under five minutes |
| `make layout-png` | renders doc/eo_core_layout.png from the GDS | seconds |

`make model`, `make datasheet` and `make sweep` stop with a message until those parts are built.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE, and the levels above (eo_core, elastic_ohm) |
| layout/ | the Magic Tcl script that draws eo_core from the kit's device generators |
| bench/ | sign-off decks and command benches, and bench/blocks/ with each block's own testbench |
| elastic_ohm/ | trim solver and the measurements that benches call |
| signoff/ | sign-off configurations (elastic_ohm, eo_core), the locked limits and the pending list |
| doc/ | design review table, design notes, corner crossings and the layout picture |
| tests/ | pytest tests, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
