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
 IBIAS 10 uA --> [ eo_bias: mirrors, 1.2 MOhm / 25 pF sink-gate filter ]
```

## Results

Every figure below comes from `signoff run signoff/elastic_ohm.toml` on the schematic, with junction areas and wire-load estimates but no extracted layout. The core is not drawn yet, so no row is signed off on an extracted netlist.

<!-- results: begin -->
Worst figure of each row at each corner, on the schematic, from `signoff run signoff/elastic_ohm.toml` at commit 9b2a9c3.

| Row | Limit | Unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|---|---|
| function_typical | 0.49 to 0.51 | mS | 0.4997 | not a corner of this row | not a corner of this row |
| function | 0.49 to 0.51 | mS | 0.4997 | 0.5005 | 0.4997 |
| noise | <= 30 | nV/rtHz | 21.2 | 18.02 | 24.13 |
| thd | <= -60 | dB | -65.85 | -64.43 | -67.08 |
| bandwidth | >= 50 | MHz | 852.6 | 899.7 | 891.5 |
| zvg | <= 4 | Ohm | 3.621 | 3.626 | 3.5 |
| phase_margin | >= 50 | deg | 77.67 | 81.77 | 71.64 |
| gm_trimmed | <= 1 | % | 0.3004 | 0.2302 | 0.3257 |
| supply_current | <= 1.1 | mA | 0.6928 | not a corner of this row | not a corner of this row |
| model_noise | <= 1.5 | dB | not measured | not measured | not measured |
| gm_untrimmed (stretch) | reported | % | 0.3004 | 9.195 | 12.77 |
| thd_10mhz (stretch) | <= -45 | dB | -49.83 | -48.54 | -50.7 |
| gm_drift (stretch) | <= 2 | % | 3.184 | 3.19 | 3.176 |
| gain_margin | >= 10 | dB | 13.09 | 14.76 | 11.22 |
| step_settling | <= 30 | ns | 14.29 | 15.91 | 13.26 |
| headroom | >= 0.15 | V | 0.1731 | 0.1763 | 0.1627 |
| recovery | <= 1000 | ns | 3.634 | 2.949 | 4.574 |
| recovery_low | <= 1000 | ns | 2.43 | 3.039 | 1.492 |
<!-- results: end -->

The table is written by `tools/results_table.py` from the run's `spec/values.csv`. Rows below the model row are the project's own: gain margin, step settling, headroom and recovery.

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

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with its venv module, and the sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Both commands below make their own Python environment in build/venv on first use, from `requirements.txt` (pytest for now, numpy and scipy once the error and noise model imports them), so a fresh clone needs nothing else.

```
make sim CORNER=tt_1v80_27    # every bench at one corner, on the schematic
make check                    # pytest, signoff run on each configuration, the pending list
```

`make blocks` runs the short testbench of each block at the typical corner. `make pex`, `make layout`, `make model`, `make datasheet` and `make sweep` stop with a message until those parts are built.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE, and the levels above (eo_core, elastic_ohm) |
| bench/ | sign-off decks and command benches, and bench/blocks/ with each block's own testbench |
| elastic_ohm/ | trim solver and the measurements that benches call |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest tests, with own inputs in tests/cases/ |
