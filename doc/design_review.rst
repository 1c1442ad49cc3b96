Design review
=============

The plan was reviewed before any circuit work by reading the specification and the plan and working concrete cases through it. A second reading of the plan added four cases (S1 to S4). A reading of the first cut's netlists and single-bench runs at the corners and crossings, and a set-up from a fresh clone, added five more (C1 to C5). A trial of the working day as a new user would meet it added U1 and U2, and the error and noise model added M1 and M2. Each line gives the failing case, its severity, the fix, and the test or run that covers it now. Figures named "the sign-off run" come from ``signoff run signoff/elastic_ohm.toml`` at commit ee2b79f, on the extracted core with the bias block and the input resistor on their schematics, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The standard pfet_01v8 threshold (1.0 V at tt, 1.1 V at ss and -40 C) turns off both PMOS tails at ss_1v62_m40 and puts the stage-3 pair in triode at tt.
     - blocks the design
     - pfet_01v8_lvt for the pairs, followers and stage-3 mirror, nfet_01v8_lvt for the loads, sink and common-gate device. Headroom floor of 0.15 V (VDS - VDSAT) on every transistor.
     - The op bench lists every transistor at each corner, and the project row headroom holds the smallest margin at 0.15 V or more (0.154 V at ss_1v62_m40 in the sign-off run; the 36 crossings on the schematic are in doc/crossings.rst).
   * - R2
     - Once eo_core is drawn, the loop has no wire left to break, so phase_margin cannot run on the extracted core.
     - breaks a row
     - eo_core has its own VGS sense pin, joined to VG at eo_rin in elastic_ohm. The loop bench breaks the loop there.
     - The loop bench breaks at VGS on the extracted core, and core_loop breaks eo_core alone at its vgs pin (signoff/eo_core.toml).
   * - R3
     - A high-resistance part at 85 C with fast poly needs more conductance than code 31 gives, so the solver refuses it.
     - breaks a row at a crossing
     - An always-on 16-unit string moves the range to 0.8125 to 1.20 of nominal, code 15 nominal.
     - Solver tests at both range ends. ``make crossings`` trims every one of 36 crossings, with codes from 1 to 30 (doc/crossings.rst).
   * - R4
     - Readings taken at code 31 on a low-resistance cold part put more than the sink current into the resistor at 1.5 V, so the reading clips and the solver picks the wrong code.
     - breaks a row
     - The tester reads at code 0. The solver refuses any other code and any 1.5 V reading under 0.1 mA.
     - Solver tests with the clipped file and the code-31 file, and the trim bench, which reads at code 0.
   * - R5
     - The planned fault (sink resistor cut to a third) moves the noise too little for CI to catch it.
     - breaks the fault check
     - The fault becomes the sink-gate filter capacitor left open.
     - [[fault]] filter_cap_open, caught by the noise row (110.9 nV/rtHz at tt_1v80_27 in a ``signoff sim`` of the patched noise bench on the schematic), and filter_cap_open_model, caught by model_noise_level (the model's sink-gate term rose from 3.6 to 94 nV/rtHz and its total to 96 nV/rtHz against 99 nV/rtHz on the transistors, ``signoff sim`` of the patched model bench at tt_1v80_27 on the extracted core).
   * - R6
     - The amplifier bandwidth gm1 / (2 pi Cm1) is passed through the follower at about 0.8, so Z_vg at ff_1v98_85 reaches the 4 Ohm limit.
     - breaks a row
     - Loop gain at 1 MHz budgeted with the follower gain, at the hot corners where gm1 and the common-gate gm are lowest. The common-gate device is 300 um wide, so 1/(gm + gmb) is near 90 Ohm at 0.45 mA, and Cm1 is 0.5 pF (C1).
     - zvg and loop benches at every corner, fu_mhz printed (Z_vg 1.95 Ohm at worst in the sign-off run, fu 24 to 36 MHz in the sign-off run at commit f3c7acc, before the wideband loop).
   * - R7
     - With gm3 at 0.4 mS the second pole pair has a Q near 2.7 and the loop oscillates, and the Miller right-half-plane zero costs phase.
     - breaks a row
     - gm3 raised to about 6 mS a side (600 uA tail), Cm2 sized for damping rather than bandwidth.
     - Loop bench at every corner and input, with the gain_margin row (15.5 dB at worst in the sign-off run).
   * - R8
     - nfet_01v8 flicker noise at 1 MHz from the sink and the stage-1 load takes the total to about 31.5 nV/rtHz.
     - breaks a row
     - nfet_01v8_lvt for the sink and the stage-1 load.
     - Noise bench at every corner with the largest contributions printed (24.6 nV/rtHz at ff_1v98_85 in the sign-off run).
   * - R9
     - With 0.35 um resistor units, head mismatch puts the worst of 30 trimmed samples over 1%. The plan also gave the drift with the wrong sign.
     - margin risk
     - Units 1.41 um wide, each its own instance. Drift is +2.9% at -40 C and -3.3% at 85 C.
     - gm_trimmed row, 30 samples at every corner (0.73% at worst, ss_1v62_m40), and the drift bench (+2.88% and -3.18% at tt).
   * - S1
     - A phase margin read at the first unity crossing passes a loop whose gain rises back above unity at a badly damped pair. Seen while compensating: with Cm2 at 0.1 pF the first crossing near 90 MHz read about 55 degrees, while the loop gain crossed unity twice more near 250 MHz.
     - breaks a row
     - The loop bench prints the smallest phase margin over every unity crossing and the smallest gain margin over every -180 degree crossing. A small input step with 0.1 ns edges must settle.
     - Rows phase_margin and gain_margin (10 dB or more) at 0.5, 1.0 and 1.5 V, and step_settling (30 ns or less).
   * - S2
     - Signed error figures pass any negative error, because their rows have only a maximum.
     - breaks a row
     - gm_error_pct, gm_error_untrimmed_pct and gm_drift_pct are magnitudes, the worst taken by magnitude. noise_agreement_db is the magnitude of the dB ratio.
     - tests/test_figures.py with errors of -1.8% and -3.3%, and tests/test_model.py with a model reading 2 dB low and high.
   * - S3
     - The 10 Ohm source drop is trimmed into the transconductance. In the sign-off run the tester readings at 0.7 V and 1.5 V were taken at 0.6992 V and 1.4960 V on the pin, so a solver fed the nominal voltages would read the conductance 0.4% low and trim it 0.4% high.
     - margin risk
     - VIN is the voltage at the macro pin. The trim readings, the solver and every transconductance use the measured pin voltage.
     - Trim, function and drift benches, and tests/test_bench.py.
   * - S4
     - At ss_1v62_m40 the fixed code 15 tests an easier circuit than the trimmed part (code 23): more common-gate current at 1.5 V and a smaller swing in its current. THD at code 15 read -67.4 dB against -64.4 dB at code 23.
     - margin risk
     - Every deck trims at its corner from its own code-0 readings before it measures (bench/trim_at_corner.spice).
     - Noise, THD, ac, zvg, loop, step, supply, op and recovery decks print trim_code at every corner.
   * - C1
     - Z_vg of 5.4 Ohm and THD of -61.5 dB at ss_1v62_85, and 5.2 Ohm at ff_1v62_85_rhigh. The loop gain at 1 MHz was 26 to 27 dB, and gm1 and the common-gate gm fall when hot.
     - breaks a row
     - Two more locked corners. Cm1 from 1.5 to 0.5 pF, stage 3 at 600 uA, the common-gate device 300 um wide. Stage 2 and Cm2 moved again for the wideband loop (D7).
     - zvg and thd rows at five corners (1.95 Ohm and -68.3 dB at worst in the sign-off run), and thd_mismatch with 30 samples at ss_1v62_85 (-67.4 dB at worst).
   * - C2
     - The sink was 0.69 to 0.80 mA over the corners, 135 uA/V against VDD and 4.7% sigma with mismatch, behind three mirrors at unequal drain voltages, with its replica in eo_bias.
     - breaks the fixed 0.7 mA sink
     - IBIAS flows straight into a two-finger replica beside the sink in eo_output (1:70, two series units against 35 parallel), whose drain is shifted down by two units to 0.39 V against the sink's 0.30 V. The bias lines are degenerated copies of the replica.
     - idle_current row, 30 samples at five corners (0.691 to 0.718 mA in the sign-off run). The idle bench prints the VDD sensitivity (see the design notes).
   * - C3
     - VDS - VDSAT of 0.096 to 0.127 V on the sink and stage-3 tail at the hot, low-supply corners.
     - margin risk
     - nb unit doubled in width (8 um, L = 2 um), so the stage-3 tail runs at a lower VDSAT. The sink keeps 0.2 V of degeneration at 140 fingers.
     - headroom row at five corners and three inputs (0.154 V at worst in the sign-off run) and ``make crossings`` (doc/crossings.rst).
   * - C4
     - With 30 to 80 fF added on every node the gain margin at ff_1v98_85 fell from 11.3 to 10.3 dB.
     - margin risk
     - Margin kept on the schematic, then the mirror nodes that extraction loads most were made faster (design notes). On the extracted core the gain margin is 15.5 dB and the phase margin 58.9 degrees at worst, THD -68.3 dB and Z_vg 1.95 Ohm, against 3.4 Ohm and -64 dB aimed for after extraction.
     - gain_margin, phase_margin and their mismatch rows on the extracted core (14.7 dB and 57.5 degrees at worst with mismatch), and core_loop in signoff/eo_core.toml (60.0 degrees at worst).
   * - C5
     - On a fresh clone ``make check`` stopped with "No module named pytest", because only the CI script made the Python environment.
     - breaks the set-up
     - ``make sim`` and ``make check`` build build/venv from requirements.txt themselves, and .ci/run calls ``make check`` alone.
     - .ci/run on a fresh clone with an empty HOME.
   * - U1
     - Tester exports that a production tester plausibly writes broke the trim solver. A UTF-8 byte-order mark, a header with spaces or capitals, or an extra column (part id, site, temperature) was refused as wrong columns. A comment line, decimal commas or a file not in UTF-8 ended in a Python traceback. Currents in mA read as a resistance of 0.0011 of nominal, negative currents (the other sign convention) were reported as a clipped output, ``--help`` was taken as a file name, and a 100 MB file took 13 s and 1.7 GB before it was refused.
     - breaks production trim
     - The solver accepts a byte-order mark, header names in any case with spaces, extra columns and comment lines. It refuses in one line each a decimal comma, text that is not UTF-8, currents that look like mA, both currents negative and a file over 64 kB (checked before reading). ``--help`` prints the usage and the file format. The README gives the file format, units, sign and accepted window.
     - tests/test_trim.py, one case each in tests/cases/, each refusal checked for exit status 1, one stderr line and no traceback; the 100 MB file is built at test time and refused after 64 kB read.
   * - U2
     - ``python -m elastic_ohm.trim`` failed outside the repository root with "No module named elastic_ohm".
     - breaks the set-up
     - pyproject.toml makes the product code a package, and the Makefile installs it into build/venv. Product code (trim solver and model) alone stays in elastic_ohm/, the benches' Python in bench/.
     - tests/test_trim.py runs the solver from another folder.
   * - M1
     - A model that leaves out a noise source, or fits its loop gain poorly, can read low and still look plausible.
     - breaks the model row
     - The model bench compares the model's input noise with the transistors' .noise at 1 MHz at every corner (model_noise, 1.5 dB or less), and prints the agreement of Z_vg and THD at 1 and 10 MHz.
     - model_noise at five corners; the planted fault model_reads_low (the stage-1 term left out of the sum) must fail it.
   * - M2
     - The sink-gate filter capacitor left unconnected must move the model as well as the transistors, or the model would hide the slip.
     - breaks the fault check
     - The model's sink-gate term is the noise at the sink gate, fitted as a low-pass with its own corner from the bias block run, times the sink's degenerated transconductance from the sink-finger run. The project row model_noise_level holds the model's own noise prediction to 30 nV/rtHz.
     - Planted fault filter_cap_open_model must fail model_noise_level, beside filter_cap_open on the transistors' noise row.

The drawn core and the plan beyond the specification were read a second time: the layout script, the extracted netlist and the operating points at the worst corners, with single benches on copies. That reading gave D1 to D7 and P1 to P5. Their figures come from the sign-off runs at commit ee2b79f (extracted core) and a065a27 (schematic), unless a line names another run. P4 and P5 concern the drift compensation of eo_rin, which was designed when eo_rin was drawn and is held back.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The two replica fingers were isolated one-finger diffusions at the centre of the sink rows. With the kit's length-of-diffusion parameters on, the sink drew 9.5% more than without, outside 0.665 to 0.735 mA. Extraction carries no sa or sb, so sign-off cannot see it.
     - breaks idle_current on silicon
     - The replica sits between five dummies on each side on one diffusion at the centre of its row, so that its fingers see the sa and sb of the sink's inner fingers. A shared diffusion with the sink would join the sink's source to the replica's. Every other row is one diffusion with a dummy at each end.
     - bench/blocks/eo_output_lod_tb.sp in ``make blocks``, with sa and sb from the drawn rows: 0.699 mA with the parameters, 0.697 mA without, 0.752 mA with isolated replica fingers (typical corner). tests/test_lod.py runs it and holds the first two within 0.665 to 0.735 mA.
   * - D2
     - Extraction cost 5.7 degrees at ff_1v98_85 (core_loop at 1.5 V, 58.7 to 53.0), nearly all on v1r inside the 99 um single-row stage-1 pair.
     - margin risk
     - Stage 1 folded into two rows around its mirror, with crossed halves so that each drain track covers half a row, and a compact floorplan.
     - core_loop at ff_1v98_85 and 1.5 V: 62.3 degrees on the schematic, 60.6 extracted (``signoff sim`` of core_loop with and without ``--schematic``). The phase_margin row at ff_1v98_85: 60.44 schematic, 58.87 extracted.
   * - D3
     - The core was 55,571 um2 under a long routing channel, and the vgs pin stood 390 um from vg.
     - margin risk, area
     - Stages 1 and 2 stacked above eo_output, stage 3 beside them with v3 next to the common-gate strap, the stage-1 inputs at the end next to the vg strap.
     - core_area row in signoff/eo_core.toml: 20,809 um2. The vgs pin stands 4.1 um from the vg pin (labels of build/layout/eo_core.mag).
   * - D4
     - The layout script was 1,700 lines in three dialects of procedures.
     - hard to change
     - One set of procedures: device shape read once, row from a pattern on one diffusion, via stack, tap ring, pin, track. The script is 663 lines, each block a list of rows and straps.
     - Reading layout/eo_core.tcl. DRC and LVS in ``signoff run signoff/eo_core.toml``, and the two layout faults remade against the script (swapped_labels fails LVS, cm2_on_v1 fails zvg).
   * - D5
     - The headroom row read devices that do not move with the signal, at 1.0 V input only.
     - row measures the wrong device
     - Headroom at 0.5, 1.0 and 1.5 V input, and a swing bench that finds the common-gate device and the stage-3 output PMOS by their connections and reads VDS - VDSAT over a 1 Vpp, 10 MHz sine.
     - headroom row at three inputs (0.154 V at ss_1v62_m40) and swing_headroom (0.158 V at ss_1v62_85), both extracted.
   * - D6
     - The stage-3 mirror copies its diode at 0.83 V of VSD into 0.38 V at ss_1v62_m40, so the pair splits 266 / 334 uA.
     - margin risk
     - Five attempts (two with a PMOS between the diode's drain and gate, three longer or wider mirrors) each broke the 0.15 V floor or loaded d3 (design notes). The mirror stays.
     - split bench, stretch row stage3_split: 23.1% at ss_1v62_m40 and 4.4% at ff_1v62_85_rhigh, extracted. Listed in signoff/pending. gain_margin at every corner holds 15.5 dB at worst.
   * - D7
     - THD at 10 MHz is HD2 from vg's second harmonic, with the loop gain 3.4 dB at 20 MHz. Stage 2 at 20 uA into 1.5 pF was the bottleneck. thd_10mhz read -41.7 dB at worst extracted.
     - misses the stretch row
     - Three recorded attempts (design notes): stage-2 current with Cm2 re-split, a feedforward pair into v2, and both. Stage 2 at 60 uA, Cm2 at 1.0 pF and the feedforward pair at 30 uA.
     - thd_10mhz on the extracted core at five corners: -48.0 dB at worst (ss_1v62_85 and ff_1v62_85_rhigh), met. phase_margin 58.9 degrees, gain_margin 15.5 dB, thd -68.3 dB, supply_current 0.951 mA.
   * - P1
     - With the replica copies in eo_bias left conducting in power-down, VDD still carries about 40 uA.
     - breaks the mode
     - The three copies share one gate line, which a pass switch from nrep opens and a long NMOS pulls to vss in power-down. The stage-3 follower outputs are also held at vss, because a floating f2r opened the pair and the mirror copied it into v3 (design notes).
     - pd_supply_current at five corners (3.97 uA at worst, ff_1v98_85) and pd_supply_current_typical (17.5 nA at tt_1v80_27), with IBIAS on. pd_leakage 20 nA at worst.
   * - P2
     - Holding the filter's charge through power-down leaves the sink gate 8 to 28 mV off, 50 to 90 us from 1%.
     - breaks the 10 us wake-up
     - The filter resistor is bypassed from nrep to nsink for 7.4 to 9.2 us after pd falls, timed by an RC delay and two inverters inside eo_bias.
     - wake_up at five corners (5.59 us at worst, ss_1v62_m40). The planted fault wake_bypass_removed fails wake_up.
   * - P3
     - A feedforward current into v3 is absorbed by stage 3's own loop through Cm2 and would need 9 to 12 mS.
     - wrong fix
     - The feedforward pair drives v2 and v2r (about 0.55 mS fitted at tt_1v80_27). THD at 1 MHz stays set by gm1 / Cm1.
     - Recorded attempt figures in the design notes, and the model's gm_ff fitted at every corner by the model bench.
   * - P4
     - A 1.41 x 1.688 um res_xhigh_po segment has a body sigma of 3.0%, which takes the unit from 0.29% to 0.77%; trim leg 4 alone would then add 0.46% of gm at 3 sigma against the 0.2% budgeted.
     - breaks gm_trimmed margin
     - The compensated unit uses a res_xhigh_po_5p73 segment, 5.5 um long: 0.83% body sigma, 0.16% of the unit, 0.30% for the unit. The compensation is held back from eo_rin (P5), so the drawn units stay res_high_po at 0.29%.
     - Compensated: the sigma from the model cards, in doc/drift.rst. Drawn: gm_trimmed with 30 samples at the five corners, 0.30, 0.28, 0.30, 0.69 and 0.80% at worst from tt_1v80_27 to ff_1v62_85_rhigh (sign-off run at commit ce43473, three blocks extracted); trim yield of 300 samples, 100% at tt_1v80_27 and ff_1v62_85_rhigh, 0.81% at worst (make sweep at commit ce43473); and the trim_step row of eo_rin alone, 0.062 to 0.063 LSB against 0.5 (run of signoff/eo_rin.toml at commit 4d17214).
   * - P5
     - The kit's cards disagree on the res_xhigh_po body coefficient (-1470 ppm/K in the ngspice card, about -2470 ppm/K in the combined card). Sized for one card, the other gives 2.1% drift.
     - result rests on one card
     - The segment is 19.7% of the unit, between the two optima, and the drift is printed for both. With the segments in place the combined library gave the macro false operating points, so they are held back and gm_drift stands in signoff/pending with a 'tool:' reason.
     - make drift (bench/drift_kit.py, in make check) at commit ce43473: the compensated array drifts 0.91 to 1.35% on the ngspice card and 0.92 to 1.43% on the combined card's coefficient, the drawn array 3.18 to 3.23%. The false operating points: sign-off run at commit bb70529 and five solver settings (design notes).

The power-down mode, the feedforward pair and their benches were read a third time, with variants of the pd decks run on the schematic at the corners. The wideband loop, the headroom under signal and the power-down entry held in every case tried. The power-down exit held only after pd had been high for 10 us or more with IBIAS present, which gave W1 to W5. The failing cases below come from ``signoff sim`` of deck variants on the schematic at commit b99f7fc, at tt_1v80_27 unless a line names other corners. The fixes are in eo_bias (the design notes, "Power-down in every order of events"), and each case is now a deck and a project row at every corner. Figures in the last column come from the sign-off run at commit af2a80f with eo_core and eo_bias extracted, at vin of 1.0 V unless the row names others.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A pd pulse shorter than about 10 us. The pull-down empties the sink gate within 0.3 us, while the bypass timer's RC, which charges and discharges through the same 2.4 MOhm, stays under its threshold or only just crosses it, so the gate recharges through 1.2 MOhm and 25 pF. Pulses of 3, 5 and 7 us from normal operation give wake-ups of 103 to 146, 29 to 97 and 4.2 to 43 us over the five corners at vin of 1.0 V, and a pulse of 10 us gives 4.2 to 5.5 us, as a long power-down does.
     - breaks the 10 us wake-up
     - Both timers are emptied at once whenever en is low and run only while it is high, so every pulse starts the same wake-up.
     - pd_pulse deck, row wake_after_pulse (pulses of 0.1, 0.3, 1 and 3 us, 10 us): 1.82 to 5.88 us over the five corners.
   * - W2
     - Power-on with pd low. The timer starts discharged, so the bypass never fires and I_OUT takes about 170 us to reach 1%.
     - breaks start-up
     - A supply check holds en low until VDD is near 1.3 V, and the timers follow en.
     - power_on deck (VDD ramped from zero in 5 us, every node from zero), row power_on (10 us): 0 to 3.67 us (at ff_1v98_85 the output has settled before the ramp ends). The planted fault wake_bypass_removed fails it.
   * - W3
     - pd low with the IBIAS pin open. Only pd holds v3, f2 and f2r low, so the stage-3 mirror's leakage lifts the common-gate gate to 1.76 V and the device joins vin through 2 kOhm to the output: +188.3, -47.0 and -281.5 uA into out at vin of 0.5, 1.0 and 1.5 V.
     - breaks the output in a bias fault
     - A bias detector (a replica copy against a weak pull-up) holds en low without IBIAS. The pdc ramp draws its current from nb as well, so the core stays held even with the detector stuck at "present".
     - no_bias deck, row no_bias_leakage (1 uA): 0.11 to 17.1 nA. The planted fault detector_present is not caught by it, for the second reason, and stands in signoff/pending.
   * - W4
     - IBIAS arriving some microseconds after pd falls finds the bypass spent, because it is timed from pd alone (about 30 to 200 us to 1% for 5 to 9 us of delay, in the runs of this reading).
     - breaks the wake-up when the bias generator starts with the macro
     - The timers run only once the detector sees the bias.
     - bias_late deck, row bias_late (IBIAS rising over 1 us, 0, 4 and 8 us after pd falls, 10 us from its rise): 3.42 to 6.50 us.
   * - W5
     - The bypass dumps the empty 25 pF onto nrep, which starves every bias copy for about a microsecond. At ff_1v98_85 with a 1 Vpp, 10 MHz input the output reaches -44 uA (sourcing into the ADC) 0.9 us after pd falls, and at vin of 1.5 V it is still 0.66% off at 10 us.
     - margin risk, the ADC driven out of range
     - A fill source of four pn units into a diode four replicas wide fills the 25 pF before the bypass joins nsink to nrep, and pdc falls along a ramp so that the common-gate device takes over gradually.
     - wake_swing deck, row wake_min_current (-1 uA), and pd_wake at vin of 0.5, 1.0 and 1.5 V, row wake_up (10 us): wake_up 2.02 to 5.93 us, wake_min_current -1.72 to -2.06 uA. wake_min_current is missed and stands in signoff/pending with seven recorded attempts.
   * - W6
     - Found in the waveforms of the sign-off run at commit af2a80f, after the fixes above. While the common-gate device takes over, the output overshoots to 1.01 to 1.70 times its settled current (902 uA at vin of 0.5 V, ff_1v98_85), and it rings at 40 to 90 MHz for 0.2 to 0.5 us before it settles, at every corner in the bias_late waveforms (pd_wake writes too few points to show it).
     - margin risk, the ADC driven over its 0.7 mA range during the wake-up
     - Open. In the bias_late run at ff_1v98_85 and delay 0, v1 and v2 sit at vss until the common-gate device conducts, because the loop is open while pdc holds the gate. The amplifier then comes out of saturation through its Miller capacitors, and vg swings from 0.24 to 0.77 V at about 90 MHz for 0.2 us (signoff sim of that run with the inner nodes saved). The small-signal margin at that corner is 59 degrees, so this is a large-signal recovery; holding v1 and v2 near their running levels while the gate is held is the fix to try. The wake-up rows still hold, because the ringing ends microseconds before 1% is reached.
     - The waveforms that pd_wake, pd_pulse and bias_late write (plotted in the datasheet); no row bounds the overshoot yet.
   * - W7
     - Found while the README was brought up to date at commit ce43473. The idle bench's VDD sensitivity at 1 MHz, referred to the input, reads -47.4 to -49.2 dB over the five corners and 30 samples (-49.0 to -52.4 dB on the schematic), against -52.2 to -53.8 dB in the sign-off run at commit ee2b79f, before the power-down sequencer went into eo_bias.
     - margin risk, supply ripple reaching the ADC
     - Open. The drawn eo_rin is not the cause: with eo_rin on its schematic the figure at tt_1v80_27 is -48.30 dB, against -48.13 dB extracted and -48.30 dB with the eo_rin of commit 8f01321 (``signoff sim`` of idle without samples on the working copy after commit ce43473). The sequencer's supply check and pdc ramp, added in eo_bias since, are the first suspects.
     - The idle bench prints it at every corner; no row bounds it.
   * - W8
     - Documents claimed one wake-up for any power-on ramp, and margins without the bench's 1 kOhm VREF source.
     - misleads users
     - Narrowed to the 5 us ramp; bench sources named.
     - power_on and loop copies, signoff sim at commit 621c952.

The same reading found that the recovery deck integrated with the trapezoidal method, which rang from step to step at ff_1v98_85 (40.4 ns there on the extracted core in the sign-off run at commit ee2b79f, against about 10 ns at the other corners). Every transient deck and command bench now integrates with gear, and recovery reads 29.1 ns at ff_1v98_85 and 10.2 to 10.7 ns at the other corners in the sign-off run at commit af2a80f.
