Transconductance drift
======================

The transconductance is 1/R of eo_rin, a 2 kOhm array of 10 kOhm res_high_po_1p41 units, and the code is trimmed at 27 C and held. The stretch row gm_drift asks for the transconductance to stay within 2% from -40 to 85 C, and the drawn array drifts 3.2%. A unit compensated by a res_xhigh_po_5p73 segment would drift 0.91 to 1.43% on either of the kit's two body coefficients of res_xhigh_po. It is designed and its drift is run by ``make drift``, but it is not in eo_rin: the combined library that sign-off loads drops the segment's body coefficient, and its model of the segment gives the macro false operating points (design notes, "Input resistor and the drift compensation held back").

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

The quadratic term makes 85 C the worse end, and the drift is 3.18%. Five units in an ngspice run at tt with the combined library (the attempt deck series_xhigh.sp at commit 8732a00) read 1944.29, 2000.06 and 2065.66 Ohm at -40, 27 and 85 C and a drift of 3.176%, the same as the equation. The sign-off drift bench adds the trim switches, which take the figure to 3.184% at tt_1v80_27 (results table at commit f3c7acc).

The kit's ngspice library has another res_high_po_1p41 card with a 255 Ohm head, the same body coefficients and T0 left at the ngspice default of 27 C. There the five plain units drift 3.198% (the same deck at commit 8732a00 with the ngspice library).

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

Compensation
------------

Only res_xhigh_po has a negative body coefficient in the kit (table above), so the compensation is a res_xhigh_po segment in series in every unit. Every leg then keeps the same mix of materials, the binary weights and the trim relation hold at every code, and the resistor's THD is unchanged. The kit's two cards disagree on the segment's body coefficient:

* the ngspice library gives -1470 ppm/K and +2.7 ppm/K2, on the resistor instance;
* the combined library gives -1470 - 0.5 rs ppm/K (-2470 ppm/K at rs = 2000 Ohm/sq, -2620 at the high resistor corner), and notes that it was fitted on 1.4 kOhm/sq silicon.

A segment sized for the ngspice card alone (a 1.688 um res_xhigh_po_1p41, 26% of the unit) reads 0.6% on that card and about 2.1% on the other. The segment is therefore sized so that the worst drift over the five corners is about equal on the two cards: a res_high_po_1p41 strip of 33.66 um in series with a res_xhigh_po_5p73 segment of 5.5 um, 19.7% of the 10 kOhm unit at tt and 27 C. Runs of eo_rin alone at tt with the segment at 5.3, 5.5 and 5.7 um (and the strip shortened to keep 10 kOhm) read 1.26 / 0.99%, 1.18 / 1.13% and 1.11 / 1.26% on the ngspice / combined card (scratch runs on the working copy before commit bb70529). The 5.73 um width keeps the segment's body sigma at 0.83%, 0.16% of the unit, where a 1.41 um segment would have 3.0% and take the unit from 0.29 to 0.77% (design review P4). The compensated unit's sigma would be 0.30%.

Drift of the drawn and the compensated array
--------------------------------------------

``make drift`` (bench/drift_kit.py, about 20 s on 8 cores, part of ``make check``) runs eo_rin alone on its schematic, with an ideal virtual ground at VREF and the trim pins at the corner's supply or ground. It finds the code from the code-0 conductance at 27 C with the trim solver's own relation, holds it, and sweeps -40 to 85 C in 1 C steps. The drawn array runs on the kit's ngspice library and on the combined library. The compensated array, the drawn netlist with every unit replaced by the compensated one, runs on the ngspice library with its own card, on the same library with the combined card's coefficient put into a renamed copy of the res_xhigh_po card, and on the combined library as sign-off loads it. The trim switches, whose on-resistance rises with temperature, are in every run. The drift is a DC figure and extraction carries capacitance only, so the schematic gives the drawn array's figure. ``make drift`` fails if a run fails or if the compensated array misses 2% on either card.

Largest change of the conductance from 27 C, from make drift at commit ce43473:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (drawn / compensated)
     - Drawn, ngspice library
     - Drawn, combined library
     - Compensated, ngspice card
     - Compensated, combined card's coefficient
     - Compensated, combined library (coefficient dropped)
   * - tt_1v80_27
     - 15 / 15
     - 3.205% (85 C)
     - 3.183% (85 C)
     - 1.157% (85 C)
     - 1.146% (-40 C)
     - 2.524% (85 C)
   * - ss_1v62_m40
     - 27 / 25
     - 3.193% (85 C)
     - 3.190% (85 C)
     - 1.354% (85 C)
     - 0.917% (-40 C)
     - 2.523% (85 C)
   * - ff_1v98_85
     - 3 / 5
     - 3.227% (85 C)
     - 3.176% (85 C)
     - 0.912% (85 C)
     - 1.429% (-40 C)
     - 2.521% (85 C)
   * - ss_1v62_85
     - 27 / 25
     - 3.193% (85 C)
     - 3.190% (85 C)
     - 1.354% (85 C)
     - 0.917% (-40 C)
     - 2.523% (85 C)
   * - ff_1v62_85_rhigh
     - 27 / 25
     - 3.188% (85 C)
     - 3.187% (85 C)
     - 1.347% (85 C)
     - 0.926% (-40 C)
     - 2.528% (85 C)

The two ss corners differ only in temperature, which the run sweeps, so they read the same. The compensated array's worst is 1.43% at ff_1v98_85 on the combined card's coefficient. On the ngspice card the residual is the res_high_po rise left at 85 C; on the combined card the segment overcompensates, and the conductance falls at -40 C.

Sign-off
--------

In the combined library the res_xhigh_po body is a resistor whose value depends on its own voltage, and ngspice applies no model tc1 or tc2 to such a resistor, so only its heads (-430 ppm/K) move. With the compensation in place the sign-off drift row would see the res_high_po share of every unit uncompensated and read about 2.5% (last column). That resistor's value is also rbody (1 - bp2 + bp2 sqrt(1 + (bq2 abs(V) Efac)^2)) with bp2 = -0.1228, which turns negative past about 40 V across a 5.5 um segment. Newton often fails at first in this macro and then wanders far, and gmin or source stepping then found operating points with a segment of eo_rin at hundreds of volts. The drawn eo_rin therefore keeps its res_high_po units, and gm_drift stays printed as missed with its sign-off figure, in signoff/pending with a reason that starts with 'tool:'. make drift stands in for the compensation.

