Design review
=============

The plan was reviewed before any circuit work by reading the specification and the plan and working concrete cases through it. A second reading of the plan added four cases (S1 to S4). Each line gives the failing case, its severity, the fix, and the test or run that covers it now. Figures named "the sign-off run" come from ``signoff run signoff/elastic_ohm.toml`` on the schematic.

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
     - The op bench lists every transistor at each corner, and the project row headroom holds the smallest margin at 0.15 V or more (0.163 V at ff_1v98_85 in the sign-off run).
   * - R2
     - Once eo_core is drawn, the loop has no wire left to break, so phase_margin cannot run on the extracted core.
     - breaks a row
     - eo_core has its own VGS sense pin, joined to VG at eo_rin in elastic_ohm. The loop bench breaks the loop there.
     - The loop bench breaks at VGS on the schematic. The run on the extracted core waits for the layout (pending row pex).
   * - R3
     - A high-resistance part at 85 C with fast poly needs more conductance than code 31 gives, so the solver refuses it.
     - breaks a row at a crossing
     - An always-on 16-unit string moves the range to 0.8125 to 1.20 of nominal, code 15 nominal.
     - Solver tests at both range ends. The trim bench at the corner crossings is not run yet (pending row crossings).
   * - R4
     - Readings taken at code 31 on a low-resistance cold part put more than the sink current into the resistor at 1.5 V, so the reading clips and the solver picks the wrong code.
     - breaks a row
     - The tester reads at code 0. The solver refuses any other code and any 1.5 V reading under 0.1 mA.
     - Solver tests with the clipped file and the code-31 file, and the trim bench, which reads at code 0.
   * - R5
     - The planned fault (sink resistor cut to a third) moves the noise too little for CI to catch it.
     - breaks the fault check
     - The fault becomes the sink-gate filter capacitor left open.
     - Not planted yet (pending row faults).
   * - R6
     - The amplifier bandwidth gm1 / (2 pi Cm1) is passed through the follower at about 0.8, so Z_vg at ff_1v98_85 reaches the 4 Ohm limit.
     - breaks a row
     - Loop bandwidth and Z_vg budgeted at ff_1v98_85 with the follower gain. The common-gate device was widened to 200 um, so 1/(gm + gmb) is near 100 Ohm and the 4 Ohm row needs only about 30 dB of loop gain at 1 MHz.
     - zvg and loop benches at every corner, fu_mhz printed (Z_vg 3.63 Ohm at worst, fu 32 to 43 MHz in the sign-off run).
   * - R7
     - With gm3 at 0.4 mS the second pole pair has a Q near 2.7 and the loop oscillates, and the Miller right-half-plane zero costs phase.
     - breaks a row
     - gm3 raised to about 3.5 mS a side (400 uA tail), Cm2 sized for damping rather than bandwidth.
     - Loop bench at every corner and input, with the gain_margin row (11.2 dB at worst).
   * - R8
     - nfet_01v8 flicker noise at 1 MHz from the sink and the stage-1 load takes the total to about 31.5 nV/rtHz.
     - breaks a row
     - nfet_01v8_lvt for the sink and the stage-1 load.
     - Noise bench at every corner with the largest contributions printed (24.1 nV/rtHz at ff_1v98_85).
   * - R9
     - With 0.35 um resistor units, head mismatch puts the worst of 30 trimmed samples over 1%. The plan also gave the drift with the wrong sign.
     - margin risk
     - Units 1.41 um wide, each its own instance. Drift is +2.9% at -40 C and -3.3% at 85 C.
     - gm_trimmed row, 30 samples at every corner (0.33% at worst), and the drift bench (+2.88% and -3.18% at tt).
   * - S1
     - A phase margin read at the first unity crossing passes a loop whose gain rises back above unity at a badly damped pair. Seen while compensating: with Cm2 at 0.1 pF the first crossing near 90 MHz read about 55 degrees, while the loop gain crossed unity twice more near 250 MHz.
     - breaks a row
     - The loop bench prints the smallest phase margin over every unity crossing and the smallest gain margin over every -180 degree crossing. A small input step with 0.1 ns edges must settle.
     - Rows phase_margin and gain_margin (10 dB or more) at 0.5, 1.0 and 1.5 V, and step_settling (30 ns or less).
   * - S2
     - Signed error figures pass any negative error, because their rows have only a maximum.
     - breaks a row
     - gm_error_pct, gm_error_untrimmed_pct and gm_drift_pct are magnitudes, the worst taken by magnitude. noise_agreement_db will be the magnitude of the dB ratio.
     - tests/test_figures.py with errors of -1.8% and -3.3%. The model bench is not built yet (pending row model).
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
