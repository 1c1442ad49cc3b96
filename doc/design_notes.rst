Design notes
============

Each note is a failure met while building the first cut, with its cause and the fix. Figures are from the block testbenches in bench/blocks/ or from ``signoff sim`` of one bench at one corner, as named.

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
