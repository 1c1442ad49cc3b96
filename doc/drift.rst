Transconductance drift
======================

The transconductance is 1/R of eo_rin, a 2 kOhm array of 10 kOhm res_high_po_1p41 units (l = 42.215 um). The code is trimmed at 27 C and held, and the stretch row gm_drift asks for the transconductance to stay within 2% from -40 to 85 C. The sign-off drift bench reads 3.177 to 3.190% over the five corners (results table, sign-off run at commit f3c7acc), so the row fails by about 1.2 points. This note explains the figure from the model card, then records three attempts at a compensation that ngspice can show.

Every figure below is from ngspice 45. The attempt decks are in bench/drift_attempts/ and load the kit's ngspice library. ``bench/drift_attempts/run.sh DECK CORNER LIBRARY`` reruns a deck at another corner or with the kit's combined library, which our sign-off runs load. Each deck prints ``name = value`` lines.

Drift of the res_high_po unit
-----------------------------

In the combined library the unit is a head with no temperature coefficient in series with a body that carries the poly coefficients of the res_high_po model card:

.. math::

   R(T) = R_\mathrm{head} + R_\mathrm{body}\left[1 + \alpha\,(T - T_0) + \beta\,(T - T_0)^2\right]

   \frac{\Delta g_m}{g_m}(T) = \frac{R(27\,^\circ\mathrm{C})}{R(T)} - 1

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - alpha
     - +514 ppm/K
     - res_high_po model card, body
   * - beta
     - +1.22 ppm/K2
     - res_high_po model card, body
   * - T0
     - 30 C
     - res_high_po model card, body
   * - R_head
     - 221.0 Ohm
     - 345.83 Ohm um / (1.409 + 0.156) um
   * - R_body at 30 C
     - 9794.3 Ohm
     - 325 Ohm/sq x 42.462 um / 1.409 um
   * - R at 27 C
     - 10000.3 Ohm
     - equation, head share 2.21%

Because T0 is 30 C and not the trim temperature, the quadratic term does not vanish at 27 C. The body change from 27 C is alpha (T - 27) + beta ((T - 30)^2 - 9), and the head dilutes it by the body share of 0.978.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Linear term
     - Quadratic term
     - R of the unit
     - Body alone, gm
     - Unit, gm
   * - -40 C
     - -3.44%
     - +0.60%
     - 9721.5 Ohm
     - +2.94%
     - +2.868%
   * - 85 C
     - +2.98%
     - +0.37%
     - 10328.3 Ohm
     - -3.25%
     - -3.176%

The quadratic term makes 85 C the worse end, and the drift is 3.18%. Five units in the ngspice run of bench/drift_attempts/series_xhigh.sp at tt with the combined library read 1944.29, 2000.06 and 2065.66 Ohm at -40, 27 and 85 C and a drift of 3.176%, the same as the equation. The sign-off drift bench adds the trim switches, which take the figure to 3.184% at tt_1v80_27.

The kit's ngspice library has another res_high_po_1p41 card with a 255 Ohm head, the same body coefficients and T0 left at the ngspice default of 27 C. There the five plain units drift 3.198% (ngspice run of bench/drift_attempts/series_xhigh.sp at tt).

Coefficients in the kit
-----------------------

We read the coefficients of every resistor card in the kit before any run. Only res_xhigh_po has a negative body coefficient.

.. list-table::
   :header-rows: 1

   * - Device
     - tc1 (ppm/K)
     - tc2 (ppm/K2)
   * - res_high_po, body
     - +514
     - +1.22
   * - res_high_po, head
     - 0, except -430 in the scalable card of the ngspice library
     - 0 or +12
   * - res_xhigh_po, body
     - -1470
     - +2.7
   * - res_xhigh_po, head
     - -430
     - -13
   * - res_generic_po
     - +892
     - +0.84
   * - res_generic_nd
     - +1422
     - +0.66
   * - res_generic_pd
     - +1259
     - +2.20
   * - res_generic_nw
     - +1483
     - +7.82
   * - res_iso_pw
     - +3531
     - +7.24
   * - local interconnect and metals
     - +605 to +3930
     - -0.77 to +0.31

A series head of res_high_po cannot carry the compensation, because the head and body of one device are not sized apart and the two library cards disagree on the head coefficient.

The res_xhigh_po card is rendered differently by the two libraries. In the ngspice library the body coefficients sit on the resistor instance, and a 1.688 um res_xhigh_po_1p41 segment reads 2892, 2627 and 2445 Ohm at -40, 27 and 85 C, a mean of -1363 ppm/K with its head (ngspice run of bench/drift_attempts/series_xhigh.sp at tt). In the combined library the body coefficients sit on a model card of a resistor whose value depends on its own voltage, and the same segment reads 2534, 2538 and 2528 Ohm, a mean of -19 ppm/K (same deck, combined library). We take this to mean that ngspice does not apply model coefficients to such a resistor, so only the heads move with temperature.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Idea
     - Drift at tt
     - Verdict
   * - 1, series_xhigh.sp
     - Every unit becomes res_high_po_1p41 (l = 30.93 um) in series with res_xhigh_po_1p41 (l = 1.688 um), 10 kOhm at 27 C
     - 0.589%
     - Meets 2% in the ngspice library (0.799% at hh, 0.962% at ll). 2.274% with the combined library
   * - 2, triode_nfet.sp
     - nfet_01v8 (w = 175 um, l = 1 um, nf = 17) in series at the virtual-ground end, gate at 1.28 V, about 250 Ohm of the 2 kOhm
     - 1.840% at 10 mV across, 48.1% from 0.5 to 1.5 V
     - Fails. The channel leaves triode under the signal
   * - 3, parallel_xhigh.sp
     - Main leg of three res_high_po_1p41 (l = 46.83 um) and one res_xhigh_po_1p41 (l = 5.332 um), 0.4 mS at 27 C
     - 0.344% at code 15
     - Meets 2% in the ngspice library (1.34% at worst over codes and corners). 2.340% with the combined library

Each drift is the largest change of the conductance from 27 C over -40 to 85 C in 1 C steps, with 1 V across the resistor. The trim switches are left out of every deck, and input and virtual ground are ideal sources of the testbench.

Attempt 1, series segment in every unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The segment is sized so that the resistance at -40 C equals that at 85 C, not for a zero slope at 27 C, because the tc2 of both materials are positive and add. The residual is then a shallow bowl of beta-weighted curvature.

* At tt, five pairs read 2011.55, 1999.70 and 2011.42 Ohm at -40, 27 and 85 C, so the transconductance falls by 0.589% at -40 C and 0.582% at 85 C.
* At hh and ll the res_xhigh_po sheet moves less than the res_high_po sheet in this library, which tilts the balance to 0.799% and 0.962%.
* The chord resistance changes by -240 ppm from 0.025 to 0.5 mA, against -146 ppm for plain units. THD of the resistor current at 1 MHz and 1 Vpp is -90.7 dB against -91.4 dB.

Every leg keeps the same mix of materials, so the binary weights and the trim relation are unchanged at every code. In eo_rin each of the 51 units (main leg, always-on string and trim legs) would become ``sky130_fd_pr__res_high_po_1p41 l=30.93`` in series with ``sky130_fd_pr__res_xhigh_po_1p41 l=1.688``, with a new node between them. Short res_xhigh_po segments match worse than the body they replace, and we have not run mismatch on them.

Attempt 2, NMOS in triode at the virtual ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A channel resistance has a negative coefficient only where the fall of VT outweighs the fall of mobility, that is within about 0.1 V of threshold. A scan of the gate from 0.8 to 1.8 V in 20 mV steps at 5 mV across the channel (a scratch deck at tt, not kept) gave the best fixed gate voltage as 1.28 V for nfet_01v8 and 1.14 V for nfet_01v8_lvt, each with the channel as 10 to 13% of the 2 kOhm. Even at 10 mV across, the best drift is 1.84% at tt, and it is 5.25% at ss and 2.52% at ff with the gate held (ngspice runs of bench/drift_attempts/triode_nfet.sp at tt, ss and ff), because VT moves with process.

Under the signal the channel is no longer a resistor. At 1.5 V input its VDS reaches 0.50 V against an overdrive near 0.1 V, so it saturates.

* The chord resistance rises by 76% from 0.025 to 0.5 mA, and THD at 1 MHz and 1 Vpp is -10.3 dB.
* Over 0.5 to 1.5 V the drift is 48.1%.
* The channel alone adds 10.4 nV/rtHz at 1 MHz and 50.8 nV/rtHz at 10 kHz referred to the input (25.9 and 132.7 at ss), against 5.8 nV/rtHz of thermal noise from the whole 2 kOhm and the 30 nV/rtHz row.

The res_high_po_1p41 card of the ngspice library is behavioural and noiseless, so the noise figures are the channel's own. No gate drive fixes this, because a lower VDS needs a larger overdrive, and a larger overdrive gives a positive coefficient.

Attempt 3, res_xhigh_po leg in parallel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A conductance of res_xhigh_po in parallel rises with temperature while the res_high_po conductance falls. Its conductance curvature has the opposite sign to that of a series segment, so the residual is smaller. The optimum share is 25.6% of the conductance at code 15.

* At code 15, tt, the array reads 2004.33, 1998.04 and 2004.93 Ohm at -40, 27 and 85 C, a drift of 0.344%.
* The trim legs are res_high_po only, so the share moves with the code. The drift is 1.059% at code 0 and 0.821% at code 31 at tt, 1.340% at code 0 at hh and 1.058% at code 31 at ll.
* The res_xhigh_po leg has the full 1 V across it and brings its voltage coefficient. The chord resistance changes by 150 ppm from 0.025 to 0.5 mA (341 ppm at hh), and THD of the resistor current at 1 MHz is -78.9 dB (-74.7 dB at hh).

Added in phase to the -67.4 dB of the extracted core at ss_1v62_85, -74.7 dB would give about -64.3 dB, still inside the -60 dB row. In eo_rin, XRM1 to XRM4 would become three ``sky130_fd_pr__res_high_po_1p41 l=46.83`` and one ``sky130_fd_pr__res_xhigh_po_1p41 l=5.332``, all from vin to vg. The string and the trim legs stay as they are.

Conclusion
----------

The ~3.2% drift is the res_high_po body coefficient of +514 ppm/K with +1.22 ppm/K2 about 30 C, diluted by the 2.2% head. Every resistor in the kit has a positive body coefficient except res_xhigh_po, so a series or parallel res_xhigh_po segment is the only compensation in the kit's own models. Both of our res_xhigh_po attempts meet 2% in the kit's ngspice library, at 0.59% (series segment in every unit) and 0.34% (parallel leg at code 15), and both stay under 1.4% at the hh and ll corners and over the code range. Neither can be shown in the combined library that our sign-off runs load, because ngspice drops the res_xhigh_po body coefficient there. With either change the gm_drift row would read about 2.3% in sign-off. A triode NMOS cannot compensate the resistor, because its coefficient is negative only near threshold, where the 0.5 mA signal takes it out of triode (THD -10 dB). We have not changed eo_rin. The gm_drift row can only be met in sign-off once res_xhigh_po is modelled there with its body coefficient applied. The series segment is then the safer choice, because its compensation does not depend on the trim code and it keeps the resistor's THD near -91 dB.

Rerunning
---------

Each run takes about 11 to 15 s with the ngspice library, most of it loading the models, and 4 to 5 s with the combined library.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Command
   * - 1
     - ``bench/drift_attempts/run.sh bench/drift_attempts/series_xhigh.sp tt``
   * - 2
     - ``bench/drift_attempts/run.sh bench/drift_attempts/triode_nfet.sp tt``
   * - 3
     - ``bench/drift_attempts/run.sh bench/drift_attempts/parallel_xhigh.sp tt``

A second argument of hh, ll, ss or ff gives another corner, and a third argument of combined gives the sign-off library. The logs and the decks as run go to build/drift_attempts/.
