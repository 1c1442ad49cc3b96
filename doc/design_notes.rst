Design notes
============

Each note is a failure met while building the design, with its cause and the fix. Figures are from the block testbenches in bench/blocks/ or from ``signoff sim`` of one bench at one corner, as named. The notes on the first cut come first. Some of its sizes were changed later, as the notes on five corners and mismatch say.

Loop compensation
-----------------

* **Phase margin of 5 to 12 degrees with the planned capacitors.** With Cm1 at 0.56 pF, Cm2 at 0.3 pF, gm1 near 0.52 mS and gm3 near 1.9 mS, the loop bench read 4 to 10 degrees and a gain margin under 2 dB at tt_1v80_27. The loop gain flattened above 50 MHz while its phase kept falling. Two causes: the quadratic zero pair of the nested Miller numerator, at sqrt(gm2 gm3 / (Cm1 Cm2)), sat near 180 MHz, and above a few hundred MHz the Miller capacitors tie V1, V2 and V3 together, so stage 1 drives the common-gate gate through about 1 / (gm3 - gm2) with no integrator left. The fix halves stage 1 (15 uA a side, gm1 near 0.28 mS), doubles stage 3 (400 uA, gm3 near 3.5 mS), and takes Cm1 to 1.5 pF and Cm2 to 0.72 pF. The loop now crosses unity at 32 to 43 MHz with 72 to 84 degrees and a gain margin of 11 dB or more.
* **A second unity crossing near 250 MHz.** With Cm2 at 0.1 pF the pair formed by stage 3 and the common-gate gate was so lightly damped that the loop gain rose back over unity, while the first crossing still read about 55 degrees. The loop bench now takes the smallest margin over every crossing, and Cm2 is sized for damping.
* **Shorter stage-1 loads lowered the gain margin.** An L = 1 um load moved the stage-1 mirror pole up, which let more of the V1R feed reach stage 2 at high frequency. fu rose from 40 to 54 MHz and the gain margin at ff_1v98_85 fell from 11.7 to 8.7 dB, so the L = 4 um load stays.

Headroom and bias
-----------------

* **Sink VDS - VDSAT of 0.09 to 0.12 V.** The planned 140 um, L = 1 um sink left too little of its 0.3 V. It is now 70 fingers of 4 um at L = 0.6 um, with a two-finger replica on one 10 kOhm unit, still 1:35 in current and resistance.
* **Sink current 12% high at tt and 22% high at ff.** Channel-length modulation of the nb feeders (VDS of 1.1 to 1.5 V against 0.65 V on the diode) set the pb current high, and the replica copied it. The nb unit moved to L = 2 um, which brought the sink to 0.69 to 0.80 mA.
* **Stage-3 follower sources and tail out of saturation at the corners.** With 4 um per 10 uA, the follower sources had 0.115 V at ss_1v62_m40 and the tail needed v2 above 0.52 V at ff_1v98_85. The pb and pbf units are now 8 um per 10 uA and the nb unit 4 um per 10 uA, so the current sources run at a lower VDSAT.
* **Stage-2 tail off at ss_1v62_m40.** An L = 0.5 um pair at v1 = 0.77 V left -0.07 V. The pair is 256 um at L = 0.35 um, and the stage-1 load is wide enough to bring v1 down.
* **Stage-3 diode-side pair device in triode at ss.** A 10 um, L = 0.4 um mirror had a VSG of 0.93 V there. The mirror is now wider at L = 0.42 um.

Gain and noise
--------------

* **Stage-1 gain of 23 dB.** An L = 0.5 um pair has gm / gds near 15. The pair is now L = 1.2 um.
* **Stage-1 load noise twice the estimate.** The nfet_01v8_lvt model has a thermal noise factor of 1.8 to 2.8, worst in the 2 to 4 um length bin. The load is L = 4 um with a gm near 0.4 of the pair's.

Simulator and kit
-----------------

* **Model bins follow total width without the kit's compatibility mode.** Without ``ngbehavior=hsa``, ngspice picked bins by total W, so a 4 um, nf = 2 device gave a fatal negative Pclm and finger count changed the current per finger. Sign-off runs set the mode, and the project's ``.spiceinit`` sets it for the block testbenches.
* **mult on a kit resistor did not put units in parallel.** Every resistor unit is its own instance, which also gives each its own mismatch draw.
* **Vectors lost between operating points.** ngspice keeps a let vector in the plot of its analysis, so a reading taken at one op is gone after the next. The trim step copies each reading into the const plot as ``{$curplot}.v(vin)``.
* **Trim step in the decks refused parts at the range ends.** Readings passed through shell variables keep six digits, so a ratio of exactly 1.20 read 1.20001 and the deck refused a part that the solver trims. tests/test_trim_at_corner.py runs the step against an ideal macro and found it. The readings now stay vectors, and the range check has the solver's part-per-billion allowance.
* **``setplot noise1`` failed in the noise bench.** The plot number counts every analysis of the run, so after the trim operating points the noise plot has another name. The bench reads the current plot instead.
* **CI at 31 minutes.** With the power-down, swing and split benches the clean-clone CI took 31 min 22 s on 8 cores, 28 min of it in the spec check, whose 26 rows ran 13,300 s of single-thread runs. The THD transients (thd and model_thd, 50 runs) and the step bench (15 runs) were 6,500 s of that. They now take 1000 points a period over three periods instead of 2000 over four, and 0.02 ns steps instead of 0.01 ns. Over every corner and mismatch sample, THD moved by 0.0001 dB at most, the model's THD agreement not at all, and the settling time by 0.015 ns at most (the CI run at commit 739a578 against the sign-off run at commit ee2b79f, extracted core). CI then took 17 min 37 s.
* **CI at 32.7 minutes with eo_bias drawn.** The clean-clone CI at commit 01448f8 took 32 min 44 s, 28.5 min of it in the spec check (13,340 s of single-thread runs). The extracted eo_bias adds 449 equations to every deck (162 transistors against 73 on the schematic, with the fingers and dummies), which made the step bench 27% slower, and the new power-down decks added 2,100 s. The larger share was the operating point: from zero, Newton failed on the whole macro and every deck fell back to gmin stepping, which took 4 s at tt_1v80_27 and up to 14 s at ss_1v62_m40 before each run. The decks now seed Newton with the running levels of the amplifier, the sink gate and the sequencer (bench/start.spice), and the op of the noise and loop decks converges at once at every corner (decks that start in power-down may still step). A seed for pb and pbf at VDD - 0.75 V stopped it at the two hot 1.62 V corners, so those two are left out. CI at commit af2a80f took 21 min 48 s, 17.2 min in the spec check.
* **ngspice refuses a nodeset expression on a node that does not exist.** A ``{vdd}`` value on a node that the deck does not hold ends the parse with a syntax error, where a plain number only warns. The seeds stand in their own file for each form of the bench circuit, and decks include the one that matches.
* **Headroom names lost in the extracted bias block.** The op bench left the bias block's switches, MOS capacitors and triode copies out by instance name, and Magic names them X0 to X214, so the headroom row read -0.90 V on a power-down switch. The bench now also leaves devices out by the nets on their gate or channel in the netlist that the run simulates, for both netlists.

Five corners and mismatch
-------------------------

* **Z_vg of 5.4 Ohm and THD of -61.5 dB at ss_1v62_85.** The loop gain at 1 MHz was 26 to 27 dB, and THD at that corner fell by 20 dB a decade from -85 dB at 100 kHz (``signoff sim`` of thd with fin = 100 kHz), so it was set by the loop gain and not by the resistor. The loop gain at 1 MHz follows gm1 / Cm1, so Cm1 went to 0.75 pF, with stage 2 at one pb unit (10 uA) and the common-gate device at 300 um. That gave 2.99 Ohm and -65.0 dB at ff_1v62_85_rhigh, too close to the -65 dB aim, so Cm1 went on to 0.5 pF. Z_vg is now 1.4 to 2.35 Ohm and THD -66.6 to -71.5 dB over the five corners (sign-off run at commit 6b78f1f).
* **A larger gm2 cost phase margin.** With Cm1 at 0.6 pF, stage 2 at 20 uA moved the loop crossing at ff_1v98_85 from 36 to 48 MHz and the phase margin from 54 to 44.5 degrees (``signoff sim`` of loop). The crossing moves up towards the stage-3 and follower poles. Stage 2 stays at 10 uA, and Cm2 went from 0.72 pF to 0.9, 1.2 and 1.5 pF, which gave 54, 58.6 and 57.1 degrees at ff_1v98_85 (the last with Cm1 at 0.5 pF) at a cost of 0.2 to 0.4 dB of THD at ss_1v62_85.
* **Stage 3 raised to 600 uA.** With Cm1 at 0.6 pF and Cm2 at 0.9 pF, the phase margin at ff_1v98_85 was 54.2 degrees at 400 uA, and 600 uA gave 55.4 degrees and a gain margin of 13.8 dB with the same capacitors. The supply current is 0.87 mA at tt against 1.1 mA.
* **Sink current 0.69 to 0.80 mA.** The bench current reached the sink through the nb, pb and replica mirrors, each with unequal drain voltages, and the replica sat in eo_bias. IBIAS now flows straight into a two-finger replica in eo_output, next to the 140 sink fingers. The replica's source has two 10 kOhm units in series against the sink's 35 in parallel (1:70), and two more units shift its drain down, so it runs at VDS = 0.39 V against 0.30 V for the sink (eo_output block bench). The idle current is 0.701 to 0.706 mA over the five corners without mismatch, and 0.690 to 0.723 mA with 30 samples at each corner (sigma 6 to 7.4 uA).
* **VDD sensitivity of the idle current.** The idle bench reads -37 dB input-referred at DC at every corner (``signoff sim`` of idle, no mismatch). It comes from the bench's bias source, whose 10 MOhm to VDD adds 0.1 uA/V to IBIAS, or 7 uA/V at the output. With that resistor removed from the deck (one run at tt_1v80_27 outside sign-off) the DC figure is -81 dB, and the idle current falls from 0.704 to 0.697 mA. At 1 MHz the figure is -53.8 to -55.2 dB over the five corners (``signoff sim`` of idle, no mismatch).
* **Stage-3 tail at 0.114 V of headroom at ff_1v62_85_rhigh.** The nb unit was 4 um at L = 2 um. It is now 8 um at L = 2 um, so the tail runs at a lower VDSAT for the same current. The smallest margin is now 0.157 V, on a stage-1 input device at that corner.
* **Slower settling and recovery with stage 2 at 10 uA.** Step settling at 1.5 V input rose to 19 to 25 ns against the 30 ns row, and recovery from an input at VDD to 137 ns at ff_1v98_85, because stage 2 slews 1.5 pF at about 7 V/us. Both rows still hold.

Drawn core and extraction
-------------------------

* **Phase margin of 51.6 degrees on the first extracted core.** core_loop at ff_1v98_85 read 57.6 degrees on the schematic and 51.6 on the extracted core, and the step at 1.5 V input settled in 31.8 ns at ss_1v62_85 against the 30 ns row. Runs of the loop bench with 100 fF added to one node at a time (schematic, ff_1v98_85) showed that the mirror diode nodes cost most: 3 degrees per 100 fF on v1r and 4.7 on v2r, against under 0.5 on v3, vg and the follower nodes. Each stage drives the next from both drains, so the mirror pole is in half of the signal path. Extraction put about 120 fF on v1r and 80 fF on v2r. The stage-2 mirror went from 6/2 to 6/1 (two fingers of 3 um), the stage-1 mirror from 7/4 to 7/3, and the drain tracks of stages 1 and 2 from 2 um to 1 um tall.
* **A slow tail in the step response.** After the first edge the output current overshot by 1 to 1.5% and fell back with a time constant near 15 ns, and a larger Cm2 made the tail slower. It is the stage-2 pole gm2 / Cm2. Stage 2 now runs at 20 uA, which halves the time constant. Note that the 1% settling time jumps by about 20 ns when the overshoot crosses 1%, so small changes read as large ones.
* **Stage-2 mirror fingers of 1.5 um did not connect.** The drain tracks of the generated NMOS row were half the diffusion height less 0.4 um, which left no room for a via1 on a 1.5 um finger. The tracks now split the diffusion height with a 0.16 um gap. The 1.5 um mirror (3/1) was dropped later anyway, because it raised v2 and took the stage-3 follower source under 0.15 V at ss_1v62_m40.
* **Headroom of -0.06 V on the extracted core.** The op bench judged the layout dummies, whose drain, gate and source sit on one rail. The headroom measurement now leaves out every device with its drain on its source and no current, and prints how many.
* **Blocks placed twice.** Magic reads a cell from disk when it loads it, so a second build in the same folder added the blocks again at their new places, and DRC found poly spacing errors and the substrate shorted to vdd. make layout now starts from an empty folder.
* **Cm2 tied to v1 makes the loop more stable.** The planted slip leaves one 2 pF Miller capacitor around stages 2 and 3. core_loop at tt_1v80_27 then read 112 degrees and a gain margin of 43 dB, while Z_vg rose to 5.25 Ohm, because the loop gain at 1 MHz falls by about 11 dB. The fault is therefore caught by the zvg row and not by phase_margin. With Cm1 at 0.5 pF and Cm2 at 1.0 pF (wideband loop below) the slip leaves 1.5 pF, and Z_vg reads 3.94 Ohm at tt_1v80_27 and 3.56 Ohm at ss_1v62_m40, under the 4 Ohm row, but 4.10, 5.54 and 5.63 Ohm at ff_1v98_85, ff_1v62_85_rhigh and ss_1v62_85 (``signoff sim`` of zvg on a patched copy, extracted core). The fault is still caught, at three corners of five.

Redrawn core
------------

The core was drawn a second time, as rows from one set of procedures: stage 1 folded into two rows around its mirror, stages 1 and 2 stacked above eo_output (the resistor array, the sink rows and the common-gate row), stage 3 beside them with its v3 tracks next to the gate strap, and the Miller capacitors above stage 3. The area fell from 55,571 to 20,809 um2, and core_loop at ff_1v98_85 and 1.5 V input lost 1.7 degrees to extraction (62.3 on the schematic, 60.6 extracted) against 5.7 degrees before (``signoff sim`` of core_loop with and without ``--schematic``). The vgs pin stands 4.1 um from the vg pin.

* **Replica fingers on isolated diffusions.** The replica's two fingers stood alone at the centre of the sink rows. With sa and sb from the drawn diffusions, the eo_output block bench with the length-of-diffusion parameters (bench/blocks/eo_output_lod_tb.sp, typical corner) reads 0.752 mA of sink current against 0.697 mA with the parameters off. The replica cannot share a diffusion with the sink without a strip that is both the sink's degenerated source (sdeg) and its own source (nreps), so it sits between five dummies on each side on a diffusion of its own at the centre of its row, with the sink on either side. Its fingers then see sa and sb of 4.7 um or more, as the sink's inner fingers do, and the bench reads 0.699 mA.
* **Guard ring drawn from unevaluated corners.** The ring procedure evaluated expressions such as "x + 4.1" a second time inside expr, which refused them as operands. The ring now takes its corners through the same evaluation as the other drawing procedures.
* **Planted faults bound to line numbers.** Both layout faults were patches against the long script and no longer applied. They are remade against the new script: the nb and pbf pin positions swapped in the stage-3 procedure, and the Cm2 top-plate line drawn from v1.

Error and noise model
---------------------

The model (elastic_ohm/model.py) is fitted at each corner by the model bench from block runs on the extracted core: a slow input ramp for the resistor and the common-gate V_GS against current, the loop gain broken at the vgs pin, the impedance at vg with the loop open, the amplifier's input noise with the loop open, the noise at the sink gate, and one sink finger at the sink's bias with and without its share of the degeneration.

* **A DC sweep took six minutes.** With the kit's compatibility mode every point of a DC sweep of the whole circuit fell back to gmin stepping (about 1.5 s a point, 241 points). A 100 us transient ramp from 0.4 to 1.6 V gives the same curves in about 3 s. Its capacitive currents are nA against the mA of the signal.
* **Loop-gain fit 1.9 dB and 11 degrees off.** The nested Miller transfer function with one parasitic pole left the measured loop gain's extra phase (3 degrees at 1 MHz, 27 degrees at 10 MHz) unexplained, and the model's Z_vg at 1 MHz read 1.79 Ohm against 1.46 Ohm on the transistors (tt_1v80_27). A pole-zero doublet with the zero an octave above the pole, as a current mirror gives, fits at 8.5 MHz, which is where the stage-1 mirror sits. The fit is now 0.2 dB and 1.2 degrees rms from 100 kHz to 100 MHz, and Z_vg agrees within 0.06 dB.
* **Noise analysis without an input source.** ngspice refuses .noise from a source with no AC value and then aborts the next analysis after a failed operating point. The closed-loop deck gives the input source ac 1 and sets its AC magnitude to zero for the impedance run.
* **The feedforward pair changes the loop gain's numerator.** Plain nested Miller compensation has no second path into v2, so the model's loop gain now carries gm_ff: 1 + s (Cm1 gm_ff / (gm1 gm2) - Cm2 / gm3) - s^2 Cm1 Cm2 (1 + gm_ff / gm1) / (gm2 gm3), with gm_ff fitted at each corner. The fit gives 0.55 mS at tt_1v80_27 with an rms error of 0.003 dB and 0.07 degrees (``signoff sim`` of model, extracted core). tests/test_model.py checks the numerator against a nodal solve of the three stages.
* **Two transient runs in the model bench held up its faults.** The planted faults run their row's bench at every corner on one thread, and the two THD transients were 130 s of the model bench's 165 s at each corner, so each model fault took about ten minutes. The THD agreement is now its own bench (model_thd), which runs the same block runs and fit, and the model bench takes about 30 s a corner.
* **The model reads 0.7 to 0.8 dB below the transistors** (model bench at tt_1v80_27, ff_1v98_85 and ss_1v62_85). Its sum leaves out the common-gate device, stages 2 and 3 and the bias lines to the tails and followers, which the loop holds down, and it counts the trim switches and resistor heads as part of one thermal input resistance. We have not split the transistors' noise by source on the extracted core, whose devices are renumbered.

Wideband loop
-------------

THD at 10 MHz is HD2 from the second harmonic of vg, and the loop gain at 20 MHz was only 3 to 4 dB, with the crossing near 28 MHz at ss_1v62_85 and ff_1v62_85_rhigh. Stage 2 at 20 uA into Cm2 = 1.5 pF put its own pole under the crossing. Three attempts were made on the schematic (``signoff sim`` of thd with fin = 10 MHz and of loop, on a copy of circuit/ with the stage-2 sizes changed). The figures are THD at 10 MHz at ss_1v62_85 / ff_1v62_85_rhigh and the phase margin at ff_1v98_85, where it is lowest. The design before them read -43.2 / -42.9 dB and 58.3 degrees.

* **Attempt 1, stage-2 current with Cm2 re-split.** Stage 2 at 60 uA with its mirror three times wider gave -46.5 / -46.3 dB with Cm2 at 1.5 pF, -47.9 / -47.6 dB at 1.0 pF and -48.5 / -48.2 dB at 0.75 pF. The crossing moved from 36 to 54, 63 and 71 MHz, into the stage-3 and follower poles, and the phase margin fell to 47.6, 47.4 and 48.1 degrees (54.7 and 53.8 degrees at ss_1v62_85 and ff_1v62_85_rhigh with Cm2 at 1.0 pF). At 40 uA and 1.0 pF the margin was 49.6 degrees for -46.8 / -46.6 dB. The route alone misses the 55 degrees wanted after extraction.
* **Attempt 2, feedforward pair into v2.** A PMOS pair at 30 uA sensing vgs against vref, with its drains on v2 and v2r (multipath nested Miller), and stage 2 left at 20 uA and 1.5 pF, raised the phase margin to 66.9 degrees (71.0 and 70.1 at ss_1v62_85 and ff_1v62_85_rhigh) but THD at 10 MHz only to -44.7 / -44.4 dB. The feedforward adds a left-half-plane zero near the crossing and gives back phase, while the loop gain at 20 MHz is still set by stage 2.
* **Attempt 3, both.** Stage 2 at 60 uA, Cm2 at 1.0 pF and the feedforward pair at 30 uA give -48.7 / -48.4 dB, 60.5 degrees at ff_1v98_85 (65.9 and 65.1 at ss_1v62_85 and ff_1v62_85_rhigh) and a gain margin of 14.5 dB at worst (tt_1v80_27). A feedforward pair at L = 0.35 um gave the same THD with 61.7 degrees, but at ff_1v62_85_rhigh its gates at vref sat only 0.22 V below its source, so its VSD - VSDAT was 0.130 V. At L = 0.5 um it is back above the stage-1 input devices, and the headroom row reads 0.160 V there. This is the design. THD at 1 MHz moved from -68.1 to -68.8 dB at ss_1v62_85, and the step settles in 4 ns instead of 23 ns, because the stage-2 pole that set its slow tail is now four times faster. The VDD current at tt_1v80_27 rose from 0.878 to 0.951 mA.

On the extracted core (sign-off run at commit ee2b79f) the design reads -48.0 / -48.0 dB at 10 MHz, -50.3 to -52.0 dB at the other three corners, a phase margin of 58.9 degrees at ff_1v98_85 (57.5 with 30 mismatch samples) and a gain margin of 15.5 dB at worst. THD at 1 MHz is -68.3 dB at worst against -67.4 dB before (sign-off run at commit 374faee), and the VDD current at tt_1v80_27 is 0.951 mA against the 1.0 mA allowed. The stretch row thd_10mhz is met at every corner with 3 dB to spare.

Power-down
----------

The figures are from ``signoff sim`` of the pd_static, pd_wake and pd_entry decks on the schematic.

* **Copies cut at their gate, not in their drains.** A series switch in each replica copy's drain had too little gate drive at ss_1v62_m40, where pb sits near 0.87 V, in either polarity. The three copies share one gate line (ncopy), which a pass switch from nrep opens and a long NMOS pulls to vss in power-down. No switch carries a copy's current, so the mirror ratios and the idle current are unchanged (0.701 to 0.706 mA over the five corners before and after).
* **Power-down current of 1.1 uA at tt_1v80_27 and 15 to 33 uA at 85 C.** With the common-gate gate v3 held at vss, the stage-3 pair's tail followed it down, and the follower output f2r, left floating near 0.27 V, still opened the diode-side pair device. The mirror copied that current into v3 and the pull-down. Two small NMOS now hold f2 and f2r at vss in power-down, which gives 17 nA at tt_1v80_27 and 3.8 uA at worst (ff_1v98_85).
* **Bypass opened too early.** The first delay inverter had a weak NMOS, so it switched near 0.58 of VDD and the bypass opened 2 us after pd fell, with the sink gate still 50 mV short. The inverter now has a weak PMOS and a strong NMOS behind a 2.4 MOhm and MOS-capacitor delay, and the bypass stays on for 7.4 to 9.2 us.
* **Bypass too weak at ss_1v62_m40.** nrep sits at 0.875 V there, so two 4 um switches in series had about 76 kOhm and the wake-up took 21 us. The nrep-side switch is 20 um and the nsink-side switch 10 um wide, which gives 5.6 us.
* **Charge injection when the bypass opens.** A 20 um nsink-side switch left a 1.07 mV step on the sink gate, -0.44% of I_OUT. A dummy switch cancelled it, but its gate sat at VDD in normal mode and coupled the supply into the sink gate, which worsened the idle bench's VDD figure at 1 MHz by 6 to 7 dB. The dummy was dropped and the switch halved, which leaves 0.33 mV and 0.3% at worst.
* **False settling readings in transient.** With trapezoidal integration the output current rang by 0.7 uA after the power-down edge, and with reltol = 1e-3 it wobbled by 0.4% during the wake-up. The two transient decks use gear integration and reltol = 1e-4.
* **Short power-downs wake up slowly.** The RC that set how long the bypass stayed on charged in power-down through the same 2.4 MOhm that timed the bypass, while the pull-down emptied the sink gate within 0.3 us. A pd pulse of 3, 5 or 7 us left the gate to recharge through 1.2 MOhm and 25 pF, and the wake-up took 103 to 146, 29 to 97 and 4.2 to 43 us over the five corners (``signoff sim`` of a pulse variant of pd_wake on the schematic, commit b99f7fc). The next section gives the sequencer that replaced it.

Power-down in every order of events
-----------------------------------

The macro now runs only while pd is low, IBIAS is present and VDD is up. eo_bias makes en from the three conditions, and every pull-down of the power-down mode holds while en is low. When en rises, a fill timer runs for 1.0 to 1.4 us while a source of four pn units fills the 25 pF through the bypass, then the bypass joins nsink to nrep, and pdc, the core's power-down line, falls along a ramp. A second timer starts when pdc has passed mid-supply, and the bypass opens when it runs out. Both timers are emptied at once whenever en is low, so every order of events starts from the same state. Figures below are from ``signoff sim`` of the named decks on the schematic at tt_1v80_27 unless a corner is named, run on the working copy while each change was made.

* **The output sources 90 uA for 1 ns at release.** With pdc switched like the other power-down lines, stage 3 slewed the common-gate gate up by half a volt in under a nanosecond, and the gate-drain overlap pushed the charge out of the out pin before the channel conducted (pd_wake). pdc now falls along a ramp set by an nb copy into a 3.4 pF MOS capacitor, and the core's gate pull-down lets go gradually.
* **Bypass spent before the core took over.** With the ramp at 0.27 V/us the bypass timer, then run from en, ran out before pdc reached the release level, and the sink gate recharged through the filter (30 us). The bypass timer now starts from rel, which rises once pdc is below mid-supply.
* **Power-on took 30 us.** With pd low, en rose while VDD was still near 1 V, so both timers ran out before the fill source or the core could work. A supply check (a resistor current mirrored four times against a replica copy) holds en low until VDD is near 1.3 V (1.45 V at ss_1v62_m40, 1.05 V at ff_1v98_85). power_on is now 1.05 us.
* **The pdc ramp stalled at ff_1v98_85.** Its pull-up was an lvt PMOS, whose leakage at 85 C matched the 0.9 uA of the ramp near 1.2 V, so the release waited for the leakage to give way and the wake-up took 7.5 us there. The pull-up is a standard-threshold PMOS now, and the wake-up at ff_1v98_85 took 3.7 us with the 0.9 uA ramp.
* **Sequencer held half way at ff_1v98_85.** bias_late did not settle within 30 us, and one mismatch sample of the trim, idle, thd and loop benches gave no value. While en passed mid-supply, the pass switch from nrep and the pull-down of the copies' gate line conducted together and drained IBIAS, which held nrep at 0.45 V, the detector half way and en with it. The pull-down is now 0.42/8 um and takes a few uA at most (bias_late 6.3 us at ff_1v98_85). At 0.42/20 um the ss corners gave no operating point.
* **The bypass dumped the empty 25 pF onto nrep.** The fill source of four pn units into a diode four replicas wide fills the filter at about 40 uA from a level matched to nrep, so no bias copy gives up its current (W5).
* **The output sources current while the core takes over under a 10 MHz input.** wake_min_current reads the lowest output current from pd falling with a 1 Vpp, 10 MHz sine at the input. Stage 3 moves the common-gate gate with the signal while the channel is still off, and its gate-drain overlap pushes current out of the pin. The push grows with the slope of the ramp at release. Seven attempts, on copies of the schematic (pd_wake and wake_swing):

  - pdc switched at once: -90 uA;
  - ramp of 0.7 V/us from a long NMOS into 4 pF: -1.7 uA (pd_wake);
  - release timed by nb's own rise after en: -6.4 uA, and a wake-up of 13.9 us;
  - ramp of 0.37 V/us from an nb copy: -0.98 uA in pd_wake, -1.65 uA in wake_swing;
  - 0.26 V/us: -0.59 uA in pd_wake, -1.55 uA in wake_swing with the lvt pull-up, -2.03 uA with the standard one;
  - 0.13 V/us (0.45 uA, the design now): -1.65 uA at tt_1v80_27, -1.06 at ss_1v62_m40, -1.23 at ss_1v62_85, and wake-ups of 5.7 us at worst;
  - 0.07 V/us: -1.21 uA at tt_1v80_27, -0.67 at ss_1v62_m40, -1.00 at ss_1v62_85, with a wake-up of 7.1 us at tt_1v80_27.

  Extrapolated to a flat ramp the push is still about -0.8 uA at tt_1v80_27, so a ramp that meets -1 uA everywhere would need a knee within about 0.1 V of the release level at every corner, and the wake-up would approach 10 us. The row stays in signoff/pending with its best figure.
* **The detector fault is not caught.** With det tied to "bias present" and the IBIAS pin open, en rises, but the ramp's current comes from nb, which stays at zero without bias, so pdc never falls and the core stays held. no_bias_leakage reads 28.0 nA at worst against 16.4 nA without the fault. The output is held by two means, and the planted fault stays listed as not caught.
* **Power-on pushes 5 uA out of the pin.** During the VDD ramp the core is released near VDD = 1.3 V, where pdc has only just left the supply, and the output sources up to 5.07 uA for about 0.1 us at tt_1v80_27 (power_on). No row bounds it. A higher supply threshold would stop the macro at ss_1v62_m40.
* **Overshoot and ringing at the takeover, open.** The waveforms of the sign-off run at commit af2a80f show the output at 1.01 to 1.70 times its settled current as the common-gate device takes over, and a burst of 40 to 90 MHz ringing for 0.2 to 0.5 us at every corner in the bias_late waveforms. The wake-up rows hold. v1 and v2 sit at vss until the common-gate device conducts, because the loop is open while pdc holds the gate, and the amplifier comes out of saturation through its Miller capacitors with vg swinging from 0.24 to 0.77 V (bias_late at ff_1v98_85 rerun with the inner nodes saved). It is W6 in the design review and stays open.

Drawn bias block
----------------

eo_bias is drawn in Magic from layout/eo_bias.tcl with the procedures that the core uses (layout/procs.tcl). The 0p35 resistor units of the two timers, the sink-gate filter and the supply check stand in one array with a dummy at each end, the 1p41 degeneration units in a second array, and the five replica copies (three bias copies, the detector and the supply check) in one row with a dummy at each end of every diffusion. The 25 pF capacitor fills six rows under the timer and ramp capacitors, and the logic of the sequencer stands in one line over a metal2 channel along the top.

* **Fingers 0.44 um apart.** The kit's cell at its default contact spacing put poly, li and metal1 of neighbouring 0.15 um fingers under their spacing rules. Such fingers are now drawn 0.54 um apart, which makes their drain and source areas larger than in the schematic.
* **Latch-up rule on the tall capacitors.** The timer and ramp capacitors had no tap within reach of their middle (LU.2), so each has a tap column on both sides.
* **Open and missing nets in the first LVS.** The bottom head of a fill-source degeneration unit was left unconnected, and the byp track of the wake-up switches was not drawn, because the row procedure drops a track whose net is also a gate line. Both are drawn by the block script.

Headroom under signal and the stage-3 mirror
--------------------------------------------

* **Headroom at three inputs and in a 10 MHz swing.** The output PMOS of stage 3 is the device that loses headroom with the signal: 0.191 to 0.172 V from 1.0 to 0.5 V input at ss_1v62_m40, and 0.159 V at the bottom of a 1 Vpp, 10 MHz sine at ss_1v62_85 (swing bench, schematic). No device falls under 0.15 V at 0.5 or 1.5 V input.
* **The stage-3 pair splits 266 / 334 uA at ss_1v62_m40 (22.8%).** The mirror diode runs at VSD = VSG, 0.83 V there, while the output PMOS sees VDD - v3 = VDD - 0.5 V - VGS of the common-gate device, 0.38 V. That difference changes sign over the corners: the diode needs 0.44 V less than its VSG at ss_1v62_m40, 0.08 V more at ff_1v62_85_rhigh and 0.45 V more at ff_1v98_85, where the diode itself keeps only 0.17 V of headroom. A fixed drop in the diode path cannot serve both ends. Five attempts on copies of the op deck (schematic) each broke the 0.15 V floor or loaded d3:

  - a PMOS between the diode's drain and gate, gate on the tail, 60/0.42 um: +23.7% at ss_1v62_m40, +8.9% at ff_1v62_85_rhigh, and the diode at -0.017 V of headroom;
  - the same at 120/0.42 um: +13.5% and +6.6%, headroom 0.04 V, and -0.49 V at ff;
  - mirror 120/0.84 um: -10.8% and -0.2%, and the diode-side pair device at 0.088 V;
  - mirror 180/1.26 um: -6.5% and -0.3%, pair device at 0.075 V;
  - mirror 240/0.84 um: -11.1% and +2.2%, headroom 0.153 V, but eight times the gate capacitance on d3.

  Meeting 5% with a longer mirror needs L of about 1.7 um and W/L over 400, which puts the mirror pole near the loop crossing. A servo that holds the diode's drain at v3 would fix it, at the cost of a fourth amplifier. The mirror stays as it was, the split row (stage3_split, stretch) prints the figure, and the gain margin that the split moves has its own rows at every corner.

Input resistor and the drift compensation held back
---------------------------------------------------

eo_rin is drawn in Magic from layout/eo_rin.tcl with the shared procedures: 53 res_high_po_1p41 strips of 42.215 um at a 1.89 um pitch, 51 units and a dummy tied to vss at each end. Each leg is split into two mirrored halves about the centre column, which holds trim leg 4, so every leg's centroid sits at the centre: from the centre out, leg 3, the main leg, leg 2, leg 1, the string and leg 0. Units in series are joined head to head by metal1 at alternate ends, and each leg crosses between its halves once, leg 3 over the array and the others on nested metal3 tracks under it. The five switches stand in one diffusion under the array with a dummy at each end, under a metal4 vg bus. The force pin of vg is at the left end of the bus, and the Kelvin tap, a 0.4 um sense stub labelled as a second vg pin, leaves its right end, after the main leg, the string and every switch have joined. The block is 103.6 x 68.3 um (7,081 um2). A first drawing held the res_xhigh_po segments of the compensated unit in four rows beside the strips (about 119.6 x 102.3 um, 12,289 um2); it passed DRC and LVS before the segments were held back (below).

* **The drift is 3.2% with res_high_po units (+514 ppm/K).** Three attempts were recorded with decks on the kit's ngspice library (the attempt decks at commit 8732a00, since replaced by ``make drift``):

  - a 1.688 um res_xhigh_po_1p41 segment in every unit: 0.59% at tt on the ngspice card, 2.27% in the combined library;
  - an nfet_01v8 in triode at the virtual ground, gate held near threshold: 1.84% at 10 mV across, 48.1% from 0.5 to 1.5 V, THD of -10 dB, because the signal takes it out of triode;
  - a res_xhigh_po leg in parallel with the main leg: 0.34% at code 15 but 1.06% at code 0, because its share moves with the code, and THD of -74.7 dB at hh from the full 1 V across it.

  A fourth design sizes a res_xhigh_po_5p73 segment of 5.5 um in series with a 33.66 um strip, 19.7% of the unit, between the kit's two cards (design review P4 and P5). Its array drifts 0.91 to 1.43% on the two coefficients at the five corners (make drift, doc/drift.rst).
* **With the segments in place the macro has false operating points in sign-off.** The sign-off run at commit bb70529 (all three blocks extracted, segments in eo_rin) found gm_drift at 3986% at tt_1v80_27 and 1557% at ff_1v98_85, where the -40 C reading had the vin pin at 2.9 V and 18 mA at the output, 13 of 150 trim runs with tester readings off their inputs and one at 760% after trim, no_bias_leakage at 9.4e7 nA at tt_1v80_27, and the model fit failing at three corners. Its spec check took 1,332 s, against about 1,000 s before. The false point has a segment at -186 V, where the combined library's body expression, rbody (1 - bp2 + bp2 sqrt(1 + (bq2 abs(V) Efac)^2)), is negative. Newton failed from the running levels, also in a deck with nodesets on the named nodes of the extracted eo_rin, and gmin or source stepping then converged there. Five changes to the solve were each run at tt_1v80_27 with ``signoff sim`` on the three extracted blocks, on the working copy after commit b317756:

  - readings from a DC sweep in 0.1 V steps instead of single operating points (trim with 30 samples, drift): 12 of 30 trim samples with no value, drift still false;
  - a 1 TOhm shunt on every node (trim, drift, no_bias): 13 of 30 trim samples with no value, drift and no_bias still false;
  - source stepping in place of gmin stepping (trim, drift, no_bias, model): drift and no_bias right, but 3 of 30 trim samples with no value, and the model's open-loop run false (model_noise 3.49 dB, Z_vg 50 dB off);
  - gmin of 100 pS (the same four): 9 of 30 trim samples with no value, the model fit failing, and no_bias_leakage up from 0.8 to 40 nA;
  - an operating point from a 40 us transient when Newton fails (the same four): one trim sample at 7.4%, no_bias at 1.7e8 nA, and the model's closed-loop run with no operating point.

  No setting made every run land on the true operating point, so the segments are held back, eo_rin keeps its 10 kOhm res_high_po units, gm_drift stands in signoff/pending with a 'tool:' reason, and ``make drift`` keeps the compensated array's figures.
* **LVS failed on 26 missing vias.** The kit's via1 procedure skips a via whose box rounds to under 0.26 um and only writes a warning. The contact centres of the strip heads are snapped to the grid, and ``make layout`` now stops when a Magic log holds that warning.
