Design review
=============

Each finding below is a fault of the plan shown by a concrete case worked through it at the worst corner, with real loads and parasitics, or by a recount of its budgets.
The plan was changed as each fix states.
Each row gives the failing case, its severity, and the fix or the reason for none.
The last column names the test or run that covers the fix or, where the fix belongs to a part that is not built yet, that part and the test that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The column fed each preamplifier's IBIAS from an nfet mirror output, but IBIAS is the drain of the nfet reference M4.
       Two sinks met with no source, the node fell to 0 V and every tail carried only leakage (0.9 pA and a gain of 4e-5 in a stand-in run), which makes every read return the same bit.
     - high
     - The ``mirror`` primitive gains a pfet_01v8 form in an n-well inside the n+ guard ring.
       The column sinks IBIAS in an nfet reference, turns the current through a pfet diode and sources 20 uA into each preamplifier from eight pfet outputs.
     - The pfet ``mirror`` is signed off in two sizes, ``mirror_pfet_w4000_l1000_f4_n1_o8_d2`` (eight 20 uA outputs, ``pmirror_ratio``) and ``mirror_pfet_w2000_l1000_f2_n2_o1_d2`` (``pmirror_single_ratio``).
       The column's ``dc`` bench and its row ``tail_current`` (each tail 11 times the 19.6 uA that its pfet output sources at tt, in ``tests/test_romcol_sim.py``).
   * - R2
     - A load drawn at half its length keeps its 221 Ohm head (w = 1.41 um) and falls only to 0.54 R, which leaves the differential gain at 0.77 of nominal (4.78 V/V at tt, 4.67 V/V at ss and 1.62 V).
       The gain row still passes and the planted fault is not caught.
     - high
     - The ac bench prints under ``gain`` the differential gain and twice the gain of each output.
       The three agree for a balanced stage, so neither the design nor the limit changes, and the faulted output reads about 3.3 V/V at every corner.
     - Later part (preamplifier).
       A ``[[fault]]`` entry with ``fails = "spec:gain"``, and a pytest that holds the faulted output gain to 0.54 Av within 5 %.
   * - R3
     - The read-path Liberty had no characteriser and would have been taken, after the sign-off that judges it, from a report that holds only WL-to-Q times.
       The arcs check simulates SAE to Q (about 0.5 ns) to 5 %, and an arc taken from the read time misses by a factor of 2 to 10.
     - high
     - A characteriser in ``kasp.views`` runs ngspice on the extracted netlist and measures SAE-to-Q delay and slew, WL setup and hold against SAE, pin capacitance, leakage and energy.
       Liberty is characterised outside CI, committed, and judged in CI by ``signoff/romcol_models.toml`` with its own locked corners.
     - Later part (views).
       ``signoff/romcol_models.toml``, and a pytest that compares one characterised delay with a hand-set ngspice deck.
   * - R4
     - Thirty fingers per device have no exact common centroid.
       Fifteen two-finger units admit no ABBA order, and single-finger ABBA places OUTP drains at both row ends, where a dummy on the source net would short OUTP to the tail.
     - medium
     - Fingers per device must be a multiple of 4 (32 fingers of 1.875 um give W = 60 um).
       ``cc_pair`` refuses any other count with a message that names the parameter ``fingers``, and the solver will round to allowed counts.
     - ``tests/test_pair.py`` (centroids coincide exactly, 30 refused, 32 accepted).
       LVS of both ``cc_pair`` sizes in ``signoff/primitives.toml``.
   * - R5
     - The planned code held 20 words (four patterns, eight walking ones and eight walking zeros) for 16 rows.
       A generator would have refused it or dropped words without notice.
     - medium
     - The code is 0x00, 0xFF, 0x55, 0xAA, the walking ones 0x01 to 0x80, then 0xFE, 0xFD, 0xFB and 0xF7.
       Both generators refuse a code that is not 16 words of 8 bits.
     - ``tests/test_romcode.py`` (15 and 17 words, a 9-bit value, a digit that is not hex and a missing file each refused).
       The column's ``read`` bench reads the 16 words in order after word 15, so that every bit is read as 0 after 0, 0 after 1, 1 after 0 and 1 after 1 (``test_every_bit_is_read_after_both_values_of_itself`` in ``tests/test_romcode.py``).
   * - R6
     - The sizing decks used the kit's ``.lib ss`` and ``.lib ff`` sections, which pair those processes with nominal resistors and capacitors, and the swept device had zero junction area and perimeter.
       The ss bandwidth came out about 22 % high (598 against 465 MHz), and a 300 MHz fixed-bandwidth solution would land near 235 MHz at the specification's ss corner.
     - medium
     - Every sizing deck is built from the continuous model files that the specification's corner names, with resistors and capacitors high at ss and low at ff.
       R is computed for each corner from the res_high_po model, and the swept device carries the junction geometry of a ``cc_pair`` finger, which ``kasp.primitives.mos.finger_junction`` already provides.
     - Later part (sizing).
       A pytest that the check at ss returns the res-high figure, and the .ac check of every solution.
   * - R7
     - Offset alone needs 360 runs (40 samples at 3 corners and 3 supplies).
       At about 5 s a run with the kit's full model library, simulation came to about 60 minutes on 2 cores before DRC, LVS and extraction, against the limit of 60 minutes for CI.
     - high
     - Every run is counted against a budget of 45 minutes on 2 cores.
       Sign-off's own model header costs about 0.3 s of CPU a run for a small bench, only the cost of a run may be reduced (never a corner, supply or sample), and Liberty is characterised outside CI.
     - The measured sign-off time of ``signoff/primitives.toml`` on 2 cores (see doc/budget.rst).
   * - R8
     - This ngspice build ignores OMP_NUM_THREADS and runs two threads by default.
       Two workers on two cores then take twice their share (a column read used 144 s of CPU in 75 s of wall time).
     - medium
     - ``set num_threads=1`` is in the ``[spice] init`` of ``signoff/primitives.toml`` and in the control block of every bench deck.
     - ``tests/test_threads.py``.

Second review
-------------

Six further cases were worked through the plan, the signed-off primitives, the sizing and the preamplifier's schematic, and C4 and C5 were closed on its layout.
C1 and C2 were shown by reasoning alone, and nothing was simulated for them.
C3 was shown by simulation of the extracted one-row pair, C4 by the analytical resistor estimate of ``kasp.estimate``, C5 by the pair bench on the extracted pair and the sizing's load model, and C6 by the crossing runs of the preamplifier's schematic.
The status column says whether the fix is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 20 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - No WL-to-SAE setup, WL hold or SAE pulse width is characterised.
       A controller that raises SAE 0.5 ns after WL meets every delay arc and still latches the old bit, because the bitline (3.7 kOhm and 250 fF) needs about 0.64 ns plus 0.2 ns of driver delay to cross the reference.
     - high
     - WL-to-SAE setup, WL hold after SAE, the least SAE high and low widths and SAE to Q are searched at each corner and supply on the merged extracted column, and on the schematic at the same delay, by ``python -m kasp.timing`` (doc/romcol.rst).
       The worst setup is 0.725 ns at ss and 1.62 V without mismatch and 0.800 ns in the worst of the 8 sign-off samples there, so the read bench raises SAE 0.98 ns after WL at every corner.
       On the schematic the worst setup is 0.500 ns, which first set a delay of 0.75 ns.
       The constraints will be given in the Liberty, the Verilog timing checks and the datasheet, with SAE to Q as the delay arc.
     - ``tests/test_timing.py`` for the search and the committed answers, and ``test_the_least_setup_at_tt_follows_the_hand_estimate`` and ``test_the_extracted_setup_follows_the_read_benchs_terms`` in ``tests/test_romcol_sim.py``.
       The Liberty constraints wait for the column's views, listed in ``signoff/pending`` as ``kasp:miss:romcol_sae_timing``.
     - characterised after extraction
   * - C2
     - The column DC bench prints the tail currents but holds them to no limit.
       Eight preamplifiers sharing 20 uA (2.5 uA each, 25 uA tails) still read correctly in about 5 ns with a gain near 1.2 V/V against the specification's 4 V/V, and an excess current would pass in the same way.
     - high
     - The column's ``dc`` bench prints the tail of every preamplifier, and an own row of the column holds each to 220 uA within 10 % at every corner and supply, so a starved or over-biased preamplifier fails a row before any read.
     - The own row ``tail_current`` of ``signoff/romcol.toml`` holds each of the eight tails to 198 to 242 uA at every corner and supply, with a word that stores 0 and one that stores 1 on each bit selected in the ``dc`` bench (209.8 to 220.8 uA on the schematic, 207.8 to 219.9 uA after extraction).
       ``test_each_tail_is_eleven_times_its_bias_current`` in ``tests/test_romcol_sim.py``, and ``test_starved_tails_fall_below_the_tail_current_row``, which plants a pfet bias mirror with its diode on VDD in a copy and reads every tail at 0.14 nA.
     - fixed on the schematic
   * - C3
     - Only one size of each primitive was held to its matching row.
       The one-row pair ``cc_pair_w1000_l500_f8_d2_r1`` (8 fingers of 1 um per device, L = 0.5 um, ABBA) measured a drain mismatch of 7.2 % at tt and 7.0 to 7.5 % over tt, ss and ff with the pair_row bench on its extracted netlist, against the specification's 2 %, while the two-row preamplifier pair measured 0.02 %.
     - medium
     - The met3 drain bus of device A spanned the whole row because A units sit at both row ends, while the bus of B was two units shorter and crossed fewer source stripes.
       Every met3 bus of a row now spans the whole row, and the same bench gave 0.27 to 0.28 %, then 0.35 to 0.37 % once each diffusion stripe got one met2 stripe of its full length.
       Both pairs are signed off, and the second size is held by the project's row ``pair_row_drain_match`` with the specification's bound of 2 %.
       The second sizes of the load, capacitor and mirror arrays are held by the project's rows ``load_narrow_match``, ``cap_row_match``, ``mirror_dual_ratio`` and ``pmirror_single_ratio``, each with the bound of its locked row.
     - ``signoff sim signoff/primitives.toml pair_row``, run before and after the change.
       ``pair_row_drain_match`` and the four array rows in ``signoff/primitives.toml``.
     - fixed
   * - C4
     - The load array needs an even count of units for an exact common centroid, so each preamplifier load is two units in series, each unit with its own head.
       The model gives a load drawn at half its length 0.575 of its value at tt for units of 1.41 um by 6.8 um, not the 0.54 of one unit, because of the second head and the model's 0.247 um length adder.
       With the sized loads (two units of 1.41 um by 5.305 um, 3.0 kOhm at tt) the factor is 0.593 at tt, 0.589 at ss and 125 C and 0.596 at ff and -40 C.
       Twice the gain at the faulted output is then about 0.59 Av, which stays under the specification's 4 V/V only while the nominal gain is below 6.7 V/V.
       Computed with the analytical estimate ``kasp.estimate.unit_resistance`` from the kit's model at each corner.
     - medium
     - The preamplifier's fault test expects about 0.59 Av rather than 0.54 Av.
       Sign-off's LVS turned out to compare resistor lengths after merging series units: a load drawn at half its length in the layout alone failed LVS ("xloads/xrb0 is res_high_po W=1.41 L=10.61 in the schematic and W=1.41 L=5.3 in the layout").
       The planted fault ``half_length_load`` therefore halves the OUTP load in the layout and in its schematic twin alike, so that LVS matches and only the gain row can catch it.
     - The ``[[fault]]`` ``half_length_load`` of ``signoff/preamp.toml`` (caught by ``spec:gain`` in ``signoff run signoff/preamp.toml``).
       ``test_half_length_load_parts_the_gains`` plants the same patch in a copy, extracts it and holds twice the gain at OUTP on the extracted netlist at tt to (R' parallel 1/gds) / (R parallel 1/gds) within 5 %; it read 3.381 against 5.644 V/V (0.599), against an estimate of 0.604.
     - fixed
   * - C5
     - The plan's bandwidth estimate (465 MHz at ss) counted the devices and 50 fF but no layout wiring.
       The pair bench reads 57.5 fF on each drain of the extracted two-row pair of 32 fingers against 29.0 fF on its schematic, so the wiring adds 0.9 fF a finger, as much as the devices.
       At the plan's load (3.7 kOhm at 200 uA) the noise target of the sizing needs 40 fingers, and the solver's load model with the wiring and Cfix then gives 283.6 MHz at ss and 1.62 V, under the specification's 300 MHz.
     - high
     - The sizing's load model counts 0.9 fF of drain wiring a finger on top of Cfix.
       The swing falls from 0.74 V to 0.6 V (3.0 kOhm at 200 uA), and the pair grows to 40 fingers, so that ss at 1.62 V gives 346.5 MHz with a gain of 5.14 V/V and noise of 8.90 nV/rtHz.
       C6 later raised the swing to 0.66 V with a tail of 220 uA, which keeps the load and the width and gives 348.0 MHz.
       The extracted block carries 41.97 fF of wiring on OUTP and 41.95 fF on OUTN (1.05 fF a finger, 17 % over the model's 0.9 fF, within the 25 % that would call for a new sizing), of which 24.0 fF is to the tail.
       Its worst bandwidth is 348.2 MHz at ss and 1.62 V, against the sizing's 348.0 MHz.
     - ``test_swing_of_074_cannot_meet_the_bandwidth_target`` and the ngspice check of every solution in ``tests/test_sizing_sim.py``.
       ``signoff run signoff/preamp.toml`` on the extracted block, and the wiring summed from ``build/extracted/preamp.spice`` with ``kasp.estimate.read_capacitors``.
     - fixed
   * - C6
     - The sizing held its gain target only at the specification's corners, where ss runs with high resistors.
       At ss and 125 C with low resistors and capacitors, a crossing outside those corners, the schematic of the first sizing (0.6 V at 200 uA) gave 3.86 V/V at 1.62 V against the specification's 4 V/V, because the load falls to 0.753 of its value at the ss corner.
     - medium
     - The gain target of the sizing rose from 5.0 to 5.4 V/V (4 / 0.765 and 3 % more), with the swing at 0.66 V and the tail at 220 uA (a 1:11 mirror), so that the bandwidth and the load stay.
       The crossing is a corner of ``signoff/preamp.toml`` (``ss_passives_low``), so every row without its own corners holds there.
     - ``signoff run signoff/preamp.toml`` and the crossing runs of ``doc/crossings.rst``.
     - fixed on the schematic

Review of the column plan and the preamplifier layout
-----------------------------------------------------

F1 to F5 concern the ROM column.
F1 to F5 are fixed in its schematic, and the extracted column will repeat F3 and F4 with the layout.
F6 was found by a mismatch probe of the op bench on the schematic, outside the review's own cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 20 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - A stored 1 leaves its bitline at VDD, above the point where the preamplifier was characterised.
       With a swing of 0.3 V between a 0 and a 1, the INP device carries 203 of the 220 uA at ss, 125 C and 1.62 V, and its vds - vdsat falls to about -36 mV in a hand calculation.
     - high
     - The cell is 1.2 um by 0.5 um and the data load 810 Ohm at tt (two units of 2.85 um by 2.3 um), so the swing is 0.139 V at ss and 1.62 V.
       The first design, a cell of 0.6 um by 0.5 um on 1.6 kOhm, swung 0.128 V with twice the bitline's time constant (doc/romcol.rst).
       The ``dc`` bench prints both margins of every preamplifier with a word that stores 0 and one that stores 1 on each bit selected (0x00 and 0xFF in the product's code), and the own rows ``pair_saturation`` and ``tail_saturation`` hold them to 50 mV at every corner and supply.
     - ``signoff run signoff/romcol.toml`` (worst pair margin 91.3 mV at ss and 1.98 V, tail margin 338.5 mV at ss and 1.62 V, on the schematic with the cell arrays placed as twins).
       ``test_the_swing_at_ss_and_the_lowest_supply_keeps_the_pair_saturated`` in ``tests/test_romcol_sim.py``.
     - fixed on the schematic
   * - F2
     - Of the preamplifier's input, most lies between INP and INN, so the reference moves when its bitline moves, and a hand value of R times C with the reference held is optimistic.
     - medium
     - The bitline and the reference are modelled as two nodes joined by the coupling capacitance (``kasp.estimate.two_node_crossing``).
       The admittance of the two nodes is measured in the column with INN on its reference load.
       The coupling follows the state of the pair, 58.3 fF with 0xFF selected, 132.0 fF with 0x55 selected and 124.1 fF with no word selected, where the pair is balanced, and each node has 74 to 82 fF to ground.
       The nodes cross as the pair passes balance, so the model takes the balanced state and gives 0.149 ns for a 0 read after a 1 at tt, against 0.146 ns in the read bench (0.095 and 0.157 ns with 0xFF or 0x55 selected).
       The mean of the two states, the model of the first design, gives 0.126 ns, 13 % short, and is listed as ``kasp:miss:romcol_crossing_mean_states``.
     - ``test_zero_after_one_crossing_follows_the_two_node_model`` (10 %) and ``test_bitline_levels_are_the_supply_less_the_cell_current_times_the_load`` in ``tests/test_romcol_sim.py``, from the read bench's prints of both nodes.
     - fixed on the schematic
   * - F3
     - One fixed WL-to-SAE delay must cover the setup at ss and 1.62 V, so an aim of 1.5 ns at tt cannot be met.
     - medium
     - The least setup is searched at every corner and supply, and the SAE delay is set from the worst.
       A cell of twice the width on half the load cut the setup at ss and 1.62 V from 0.625 to 0.475 ns, and the read time at tt with the fixed delay of 0.98 ns is 1.275 ns after extraction (1.204 ns on the schematic), against 0.57 to 0.76 ns for OpenRAM's ROM of the same size and code.
       The least setup plus SAE to Q at tt is 0.998 ns after extraction (0.667 ns on the schematic).
     - doc/romcol.rst, from the run of ``python -m kasp.timing`` named there.
     - fixed on the schematic
   * - F4
     - The column's run cost was estimated from a stand-in, and setup grows with the count of kit devices.
     - medium
     - The schematic twins write each group of like fingers as one kit instance with ``m`` and ``mult``, which cut the column from 2284 to 653 kit instances (677 with the final loads) and the setup of a run from about 115 s to about 10 s.
       One read and the whole CI run are timed in doc/budget.rst.
     - doc/budget.rst for the schematic.
       Later part (layout): the timed CI run with the extracted column.
     - fixed on the schematic
   * - F5
     - ``res_array`` drew two equal resistors only, so a data load and a reference of half its value could not come from one array with a common centroid.
     - medium
     - ``res_array`` gains ``ratio = 2``: B is two strings in parallel, each drawn and wired as A, in the order BACCAB (B and C the two strings), all three centroids on one point.
       A first form with A of two units and B of one (ABA) read 0.48 to 0.67 % after extraction, because B's port on the bottom track carried 12.1 Ohm of contacts and vias against 2.4 Ohm on the top, and B could not carry half of A's wiring.
       With B in parallel strings the wiring halves with the resistance, and the row reads 0.034 to 0.048 %.
       Each bit of the column takes its data and reference loads from one ``res_array_w2850_l2300_u2_d1_ratio2``, whose row reads at most 0.10 %.
     - The own row ``load_ratio_match`` in ``signoff/primitives.toml`` (0.5 % of 2 after extraction at every corner), and the centroid test of ``tests/test_resistors.py``.
     - fixed
   * - F6
     - The supply row is judged without mismatch.
       With the first tail mirror (four reference fingers of 0.5 um by 1 um, 2 um2) the op bench gave a mean of 241.7 uA and a sigma of 8.4 uA over the 40 sign-off samples at ff, -40 C and 1.98 V on the schematic, with the largest sample at 269.0 uA and the mean plus 3 sigma at 267.0 uA.
       The spread is the threshold mismatch of the reference against the output, 4.2 mV in sigma, times gm/Id.
     - medium
     - The reference grows to four fingers of 1 um by 3 um (12 um2, W/L of 1.33 against 2), with 44 like fingers in the output, drawn as a six-row mirror (``mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6``).
       The threshold difference falls to 1.26 mV in sigma and gm/Id to about 5.1.
       On the extracted block the sigma is 1.74 uA at tt, 1.42 uA at ss and 2.11 uA at ff at 1.98 V, and the worst mean plus 3 sigma is 246.9 uA at ff.
       ``mirror_ratio`` reads at most 0.52 % and the tail margin at least 286 mV.
     - The own row ``supply_current_mismatch`` of ``signoff/preamp.toml`` in ``signoff run signoff/preamp.toml``.
       ``test_supply_spread_matches_pelgrom`` holds the sampled sigma at tt and 1.8 V on the schematic (1.60 uA) to the Pelgrom estimate from the kit's threshold mismatch and the reference's gm/Id (1.41 uA) within 35 %.
     - fixed

Review of the column layout and views plan
------------------------------------------

F7 to F11 were worked through the plan's column layout and views, the column's schematic, its benches and its timing, and the sign-off command's rules for drawn layouts, analog rows and models.
F12 came from a probe of the command's models check of the column at one corner on the schematic, made at the same review.
F7 is fixed by the merge of extracted netlists, and the column's sign-off on the merged netlist follows with its layout.
F8 to F12 belong to the views of the column, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 20 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F7
     - Magic's extraction writes one kit device a finger, about 2300 for the column.
       With one instance a finger the schematic column took about 115 s of setup for a DC run, against 11 s with ``m``, so the 17 extracted reads and 9 DC runs would take about 70 CPU-minutes and the models checks about 200 more, against 60 minutes on 2 cores.
     - high
     - ``python -m kasp.merge`` writes the like parallel fingers of an extracted netlist (same four nets, model, W and L) as one instance with ``m`` and ``mult``, keeps every parasitic capacitor, the port order and the net names, and carries the junctions so that their totals are exact under the kit's ``permod = 1``.
       The column is to be signed off on that netlist with ``extracted = "path"``, and the Liberty characterised on it.
     - ``tests/test_merge.py``: the merged preamplifier gives the gain, bandwidth and supply current of Magic's netlist at tt and 1.8 V within 0.5 % (equal to the printed digits), the same gate width for each model and the same wiring capacitance, and a deck of separate and merged fingers gives the same junction capacitance.
       One operating point of each netlist is timed in doc/budget.rst (preamplifier 0.39 s against 0.15 s merged).
       Later part (column assembly): the column signed off on its merged netlist, and the timed CI run.
     - merge built
   * - F8
     - Sign-off's arcs check holds SAE to Q to the Liberty within 5 % or 2 ps, and SAE to Q depends on how long WL has led SAE and on the word read before.
       On the schematic at ss and 1.62 V it was 0.329 ns with WL 0.75 ns ahead and 0.381 ns at the least setup, and on the extracted column it is 0.447 ns with WL 0.98 ns ahead and 0.643 ns at the least setup (``blocks/romcol/timing.json``).
     - high
     - The characteriser takes the WL lead and the history from the decks that the models configuration writes, read once with a stub Liberty, and characterises SAE to Q at exactly that condition, the slowest word and bit for each Q, which the datasheet states.
     - Later part (views): ``signoff run signoff/romcol_models.toml`` (arcs), and a pytest that compares one characterised delay with a hand-set ngspice deck at the same condition.
     - open
   * - F9
     - The arcs check requires the block to work at each published constraint and to fail 30 % short of it.
       The column reads with WL falling 0.43 ns before SAE and with SAE high for 0.1 ns at tt and ff, the bottoms of the searched ranges, so constraints published there fail for being too long.
     - high
     - The least setup found on the extracted netlist is published at each corner, the SAE width searches go below 0.1 ns until they fail, and the hold of WL until SAE has risen, longer than its edge on purpose, is listed under ``[models] differs`` with its reason.
     - The searches of ``python -m kasp.timing`` on the merged extracted column in ``blocks/romcol/timing.json``: the least setup at each corner and supply, the SAE width searches down to 20 ps with SAE edges of 20 ps, where every one of them failed, so that each width is an edge, and the hold searched down to the shortest wordline that the readout sees (doc/romcol.rst).
       Later part (views): ``signoff run signoff/romcol_models.toml`` (arcs), with the hold under ``[models] differs``.
       Until then the row ``kasp:miss:romcol_sae_timing`` stands.
     - searched after extraction; the Liberty is open
   * - F10
     - The column is biased, not static CMOS, and draws about 1.96 mA with no word selected, 4.0 mA with 0xFF and 6.1 mA with 0x00 at tt.
       One leakage figure cannot hold all three states, and the energy of the WL pin follows the length of its pulse rather than the charge it switches.
     - medium
     - The Liberty gives the static power per selected state with ``when``, or leakage and energy are listed under ``differs`` and held to the project's own definitions (static current per state, charge per read) in tests.
     - Later part (views): a pytest of the static current of each state against the op bench, and ``signoff run signoff/romcol_models.toml``.
     - open
   * - F11
     - The logic check drives every input vector.
       With two wordlines high, a bit that differs between the two words sees its bitline and its reference at the same level, and with none high both sit at VDD, so Q is decided by offsets, and the SR latch can hold Q near VDD / 2 before the first SAE.
     - medium
     - The models configuration sets ``legal`` to exactly one WL high, the Verilog and the Liberty function are defined there only, and ``start`` sets the latch's held node to the Verilog's initial value.
     - Later part (views): ``signoff run signoff/romcol_models.toml`` (logic).
     - open
   * - F12
     - The probe ran the models check of the column at one corner on the schematic: a 600 ns logic transient took 178 to 274 s on one core, and with a Liberty whose tables came from ngspice 268 arc transients took 220 s on six cores.
       With guessed tables the failing arcs were retried through 2178 transients and a leakage deck that did not finish in 10 minutes, 45 minutes on six cores in all, so a wrong Liberty in CI overruns the limit.
       A ``start`` on a net inside a subcircuit is written as ``.ic v(xdut.held)`` and ignored.
     - high
     - The Liberty is characterised with the command's own stimulus (an earlier word read first, then the new WL ahead of SAE, all eight Q at the index load), its tables are compared with one arcs run outside CI before they are committed, leakage and the long hold stand under ``differs``, ``start`` names the flat extracted net, and the models run is timed on 2 cores before it joins ``.ci/run``.
     - Later part (views): the models run's time in doc/budget.rst, and ``signoff run signoff/romcol_models.toml``.
     - open
