Sizing method
=============

The preamplifier's input pair, loads and tail current are sized by ``python -m kasp.sizing`` (``make size``) in the manner of the Differential Amplifier Script User Manual (sections 3 to 6).
One nfet_01v8 is characterised in ngspice at every corner and supply of the specification, and the pair is then solved with the equations of hand analysis, using the simulated device quantities in place of a square law.
Every solution is simulated again as a resistor-loaded pair.

The request is ``blocks/preamp/sizing.toml``.
``make size`` writes the answer to ``blocks/preamp/sizing.json``, the report with every figure to ``doc/sizing_report.rst``, and the characterisation tables to ``tests/cases/sizing/``.
All three are generated files and say so in their first lines.
The blocks read the ``design`` entry of ``sizing.json``.

Characterisation
----------------

Each case is one corner of ``signoff/preamp.limits.toml`` at one supply that its rows name, so there are nine cases (tt at 27 C, ss at 125 C with res and cap high, ff at -40 C with res and cap low, each at 1.62, 1.8 and 1.98 V).
Every deck is built from the kit's continuous model files in the order that sign-off uses: ``parameters_fet_X`` with the res and cap parameter files that the corner names, the model files, and the corner's rescap files.
The kit's ``.lib`` sections are never used, because they pair the ss and ff processes with nominal resistors.

The swept device is biased as one half of the pair.
The gate is at the input common mode (VDD - 0.15 V), the drain at the expected output common mode (VDD - Itail R / 2), and the body at VSS.
The source is fed with half the tail current from a current source and held at AC ground by 1 F, so that it settles at the tail node with the body effect of the real pair.
Each finger carries the junction of an inner ``cc_pair`` finger of 1.875 um: ad = as = 0.2625 um2 and pd = ps = 2.155 um, the perimeter including the gate edge as Magic extracts it.

The width is swept from 4 to 128 fingers in steps of 4 at a fixed drain current.
Fingers in parallel share every node, so n fingers at a current I carry exactly n times the quantities of one finger at I / n.
Each point is therefore run as one finger at I / n, and its quantities are multiplied by n.
A test holds 40 explicit fingers to the scaled figures within 0.2 % in gm and 1 % in Sid.

.. list-table::
   :header-rows: 1

   * - quantity
     - from the operating point of one finger (ngspice BSIM4 names)
   * - gm, gd0
     - ``gm``, ``gds``
   * - Cgs
     - ``cgso - cgs``
   * - Cgd
     - ``cgdo - cgd``
   * - Cgb
     - ``cgbo - cgb``
   * - Cdb
     - ``cdd + capbd + cgd``, so that Cdb + Cgd is the drain's own capacitance
   * - Sid
     - the square of the drain noise current density at 10 MHz, from ``.noise`` through a 1 Ohm CCVS in series with the drain source

The same deck measures one res_high_po unit of the load width at 2 um and 20 um of body length.
The resistance of a unit is affine in its length, so the two runs give the head term and the term per um at that corner and temperature, head resistance and the width bias of the process included.

Each case runs in its own folder, with ``set num_threads=1``, on two workers.
A run that prints an ngspice error, a missing or repeated figure, or a truncated sweep stops the sizing.

Load model
----------

Each output sees the drain of its own device, the drain wiring of the layout, a replica stage scaled by alpha and a fixed Cfix.
With R the load at the case and n the fingers of each device:

.. math::

   R_{out} = \left(\frac{1}{R} + g_{d0}\right)^{-1}, \qquad A_v = g_m R_{out}

   C_{out} = C_{db} + C_{gd} + n\,c_w + \alpha \left(C_{gs} + C_{gb} + (1 + A_v) C_{gd}\right) + C_{fix}

   f_{3dB} = \frac{1}{2 \pi R_{out} C_{out}}, \qquad
   v_n = \frac{\sqrt{2 \left(S_{id} + 4 k T / R\right)}}{g_m}

where c_w is the drain wiring per finger and v_n is the differential input noise density at 10 MHz.
The supply current is the tail current plus the 20 uA reference.

The replica is drawn in the check as a real pair of round(alpha n) fingers with its own loads and tail, so the solver uses alpha = round(alpha n) / n for a finished sizing.

Fixed power
-----------

The tail current is given, and the load is R = Vsw / Itail at tt.
The body length of each of the two load units follows from the head and length terms at tt and is set on the 5 nm grid.
At every other case the load is the resistance of the same drawn units, so it follows the res corner and the temperature.

At each case the fingers that just meet the gain target and the noise target are found by interpolating between swept counts.
The need for the most fingers over all cases and targets is the binding target, and the width is the least swept count (a multiple of 4) that covers it.
The bandwidth and the supply current must then meet their targets at every case, or the sizing stops with the figure reached.

Fixed bandwidth
---------------

The bandwidth is given, and the tail current is the answer.
At a fixed current density every device quantity is proportional to the width, so at each case the gain target sets the highest density, and the width follows from the bandwidth against Cfix:

.. math::

   W = \frac{C_{fix}}{\dfrac{1}{2 \pi r_o f_{3dB}} - c'}

where r_o is R_out times W and c' the output capacitance per width at that density.
The noise target needs W = 2 (s' + 4 k T / r) / (g'^2 v_n^2), with s', g' and r the noise density, gm and load per width.
The larger width is kept, and Itail = 2 rho W.
Where the noise needs the larger width, a lower density can meet every target with less current, so every density from the gain's down to the lowest swept is tried and the least tail kept.
This departs from the manual, which holds the gain at exactly its target.

Each case gives its own W, R and Itail.
The tail of the hardest case is raised to the next multiple of the reference current, so that the mirror ratio is whole, and the fixed-power solution at that tail must also meet the bandwidth target at every case.
Where it does not, the tail is raised by one more step.

Retarget
--------

The first sweep is made at the request's tail (or its guess for the fixed-bandwidth mode), with each drain at VDD - Vsw / 2.
After the first solution the sweep is run again at the solved half-tail current, with each drain where that case's load puts it, and the solution is repeated once.
A stage biased exactly as an earlier one reuses its sweep.
The committed tables of the first sweeps and the retarget reproduce ``sizing.json`` exactly, and a short characterisation of three widths at tt must match the committed table within 0.5 %, so a stale table fails the tests.

Requested mode
--------------

Both modes are solved for every request, and the request's ``mode`` picks the answer.
Where the requested mode has no solution, the sizing stops with that mode's binding target, and its message gives the other mode's result on a second line, solved or infeasible with its reason.
Where only the other mode has none, its entry in ``sizing.json`` holds the reason and the report prints it.
A missing or stale table, a failed simulation or a garbled request stops the run whichever mode it belongs to.

Drawing the answer
------------------

Every final solution is drawn before it is kept.
The tail mirror's reference stays four um wide at L = 3 um (12 um2, design review F6), in two fingers for an even ratio and four for an odd one, so that its units share a centroid with the output's.
The units sit on a grid that is point-symmetric about its centre, so every row count that divides the unit count keeps both centroids at the centre, and a single row is a mirrored order with the same property.
The sizing draws the preamplifier at each such row count, takes the smallest block whose ROM column also draws, and writes that count as ``tail_rows``.
One row always divides the unit count, so every ratio up to the mirror's 1:16 can be drawn.
A ratio beyond 1:16, a load body shorter than the kit's least, or any other size that a generator refuses stops the requested mode with ``cannot be drawn`` and the generator's reason.
The generators refuse only what they check, and DRC and LVS are left to sign-off on the built layouts.

Besides the product's request, the tests hold three requests in ``tests/cases/`` to their answers, each from its own committed tables (written by ``python -m kasp.sizing REQUEST --tables FOLDER``).

.. list-table::
   :header-rows: 1

   * - request
     - asks for
     - answer
   * - ``sizing_request_a.toml``
     - fixed power at 160 uA, swing 0.56 V, gain 4.6, 250 MHz
     - 52 fingers, two units of 6.39 um (3500 Ohm), a 1:8 tail in three rows, bound by noise at ss_1.62
   * - ``sizing_request_b.toml``
     - fixed bandwidth at 420 MHz, swing 0.59 V, gain 4.8
     - none: the supply target of 240 uA is missed, because the bandwidth needs a tail of 220.9 uA, 240 uA on the mirror's grid
   * - ``sizing_request_c.toml``
     - fixed bandwidth at 340 MHz, swing 0.59 V, gain 4.8
     - 40 fingers, two units of 5.2 um (2950 Ohm), a 1:10 tail in one column of eleven units, bound by noise at ss_1.62

Requests A and C were built with ``make netlists gds`` and run through ``signoff run signoff/preamp.toml`` in copies of the project on 2026-12-26, outside CI.
Both preamplifiers passed DRC, LVS and extraction, with areas of 2353.5 um2 (A) and 3152.7 um2 (C) against the stretch row's 2500 um2.
A's column first failed LVS, because the ground riser of seven slices stood on the next slice's bias riser, and the riser's placement was mended (``kasp.blocks.column``).
After that both columns passed DRC and LVS (``signoff run signoff/romcol.toml --only drc,lvs``).
On the extracted block at ss and 1.62 V, A's gain was 5.167 against the predicted 5.204 and its bandwidth 255.0 MHz against 254.1 MHz, and C's gain 5.017 against 5.059 and its bandwidth 352.8 MHz against 352.0 MHz.
Neither meets every row of the specification, because their targets leave no margin for the crossings: the gain was 3.94 (A) and 3.84 (C) at ss with low passives and 1.62 V, and A's bandwidth 255 MHz against the row's 300 MHz.

Check
-----

``kasp.sizing.check`` simulates each final solution at every case as a resistor-loaded pair in ngspice.
Where both modes land on the same sizing from the same sweep, it is simulated once.
Each device is drawn as separate fingers with the junction above, each load as two res_high_po units in series, the drain wiring and Cfix as a capacitor on each output, and the replica as a scaled pair.
The tail is an ideal current source and the input a differential source on the input common mode, both bench elements.
The gain is read at 100 kHz, the bandwidth at the -3 dB point of the differential gain, and the noise from ``.noise`` referred to the differential input.
The tests hold each solution's gain to its check within 3 %, the bandwidth within 5 % and the noise within 5 %.

Design targets
--------------

The request leaves margin over each row of the specification for what the layout adds beyond the drain wiring that the load model counts.

.. list-table::
   :header-rows: 1

   * - target
     - request
     - specification
   * - gain
     - at least 5.4 V/V
     - at least 4 V/V
   * - bandwidth
     - at least 340 MHz
     - at least 300 MHz
   * - noise at 10 MHz
     - at most 9 nV/rtHz
     - at most 10 nV/rtHz
   * - supply current
     - at most 240 uA
     - at most 250 uA
   * - swing Itail R
     - 0.66 V
     -
   * - load
     - alpha = 0, Cfix = 60 fF, c_w = 0.9 fF per finger
     - 50 fF on each output

The bandwidth row loads each output with 50 fF alone, so alpha is 0, and Cfix adds 10 fF for the load array and the routing to it.
The drain wiring comes from the pair bench at tt, which reads 57.5 fF on each drain of the extracted two-row pair of 32 fingers against 29.0 fF on its schematic.
That wiring is as large as the devices' own drain capacitance, so it was the swing that gave way.
The laid-out block carries 42.0 fF of wiring on each output (1.05 fF a finger, 17 % over the model), and its worst bandwidth after extraction is 348.2 MHz at ss and 1.62 V, against the solution's 348.0 MHz (design review C5), so the model was kept.
At the plan's swing of 0.74 V (3.7 kOhm at 200 uA) the noise needs 40 fingers, and ss at 1.62 V then reaches only 283.6 MHz, under the target and under the specification's 300 MHz.
The figure is the solver's message in ``test_swing_of_074_cannot_meet_the_bandwidth_target``, which holds that case.

The gain target is set by a crossing that the specification's corners do not hold.
The gain is close to the swing times gm/Id, and at ss and 125 C with low resistors (doc/crossings.rst) the load falls to 0.753 of its value at the ss corner and the gain to 0.765 of its value, so a design of 5.05 V/V at 0.6 V and 200 uA read 3.86 V/V there.
The target is therefore 4 / 0.765 with 3 % more, 5.4 V/V.
Because the bandwidth goes as Itail / (Vsw C), the swing and the tail rise together, to 0.66 V and 220 uA, and the load, the bandwidth and the width stay where they were.
The cost is 20 uA of supply current.

Solved design
-------------

The request is solved in the fixed-power mode at a tail of 220 uA.
Both modes give the same sizing: the fixed-bandwidth mode needs 205.0 uA at ss and 1.62 V for the noise, which the reference grid raises to 220 uA.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - pair
     - 40 fingers of 1.875 um per device (W = 75 um), L = 0.5 um
   * - loads
     - two res_high_po units of 1.41 um by 5.305 um in series, 2999.3 Ohm at tt
   * - tail
     - 220 uA, a 1:11 mirror of the 20 uA reference
   * - binding target
     - gain at ss and 1.62 V, which needs 36.3 fingers, rounded up to 40

The figures below are those of ``make size`` in ``doc/sizing_report.rst``, with the solver's prediction beside the ngspice check of the same sizing.

.. list-table::
   :header-rows: 1

   * - case
     - gain (V/V)
     - check
     - bandwidth (MHz)
     - check
     - noise (nV/rtHz)
     - check
     - load (Ohm)
   * - tt, 1.62 V
     - 5.643
     - 5.631
     - 419.1
     - 420.8
     - 7.025
     - 7.040
     - 2999.3
   * - tt, 1.8 V
     - 5.672
     - 5.660
     - 421.6
     - 423.4
     - 7.010
     - 7.025
     - 2999.3
   * - tt, 1.98 V
     - 5.698
     - 5.686
     - 423.9
     - 425.7
     - 6.997
     - 7.012
     - 2999.3
   * - ss, 1.62 V
     - 5.506
     - 5.497
     - 348.0
     - 348.8
     - 8.648
     - 8.664
     - 3560.2
   * - ss, 1.8 V
     - 5.545
     - 5.535
     - 350.4
     - 351.2
     - 8.628
     - 8.643
     - 3560.2
   * - ss, 1.98 V
     - 5.579
     - 5.569
     - 352.6
     - 353.3
     - 8.610
     - 8.625
     - 3560.2
   * - ff, 1.62 V
     - 5.555
     - 5.542
     - 506.8
     - 510.5
     - 6.023
     - 6.037
     - 2523.6
   * - ff, 1.8 V
     - 5.586
     - 5.573
     - 509.3
     - 513.1
     - 6.009
     - 6.024
     - 2523.6
   * - ff, 1.98 V
     - 5.615
     - 5.602
     - 511.6
     - 515.4
     - 5.997
     - 6.011
     - 2523.6

The supply current is 240 uA at every case.
The tightest headroom of the pair (vds - vdsat) is 426 mV at ss and 1.62 V, where the tail node sits at 0.69 V.

Limits of the method
--------------------

The load model has no series resistance of the layout, and the drain wiring per finger is taken from one pair of 32 fingers in two rows.
Offset, supply rejection and the tail device's headroom are not part of the solution and are held by the preamplifier's own benches.
The drain noise density at 10 MHz still holds part of the flicker noise, and it is used as simulated.
