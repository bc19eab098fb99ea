ROM column timing
=================

The column reads a word in four steps.
The wordline driver raises the row, the selected cells pull their bitlines down against the data loads, the preamplifier of each bit turns as its bitline crosses the reference, and the sense latch samples the preamplifier's outputs on the rising edge of SAE and drives Q.
The cell is an nfet_01v8 of 1.2 um by 0.5 um, and the data load is 810 Ohm at tt (``res_array_w2850_l2300_u2_d1_ratio2``), so a stored 0 swings its bitline by 0.139 V at ss, 125 C and 1.62 V, within the 0.15 V of design review F1.
The design, pins and code are described in the README.

Sense-enable timing
-------------------

Every figure runs between the 50 % points of the pins.

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
   * - setup
     - WL rising
     - SAE rising
   * - WL hold
     - SAE rising
     - WL falling; negative when WL falls first
   * - SAE high
     - SAE rising
     - SAE falling
   * - SAE low
     - SAE falling
     - the next SAE rising
   * - SAE to Q
     - SAE rising
     - the last Q bit that changes

``python -m kasp.timing`` searches each figure at tt, ss and ff and at 1.62, 1.8 and 1.98 V on the merged extracted column, the netlist that the column is signed off on, and ``python -m kasp.timing --schematic`` makes the same searches on the schematic.
A trial is one run of ``benches/read_sweep.sp`` (word 15 and then words 0 to 15) through ``blocks/romcol/timing.toml``, which includes ``signoff/romcol.toml`` and adds the bench, with no mismatch unless the search names samples.
It passes when ``kasp.readout`` finds all 16 words correct, and fails on any wrong word or on a run that cannot be read.
The search assumes that a trial passing at one value passes at every larger one.
It tries the top of its range, where a failure ends the search with an error, and then the bottom, where a pass ends it with the bottom as a bound.
Otherwise it bisects a fixed number of times.

.. list-table::
   :header-rows: 1

   * - figure
     - range (ns)
     - bisections
     - step (ns)
     - held at
   * - setup
     - 0.2 to 1.8
     - 6
     - 0.025
     - cycle of setup + 1 ns
   * - WL hold
     - 0.12 - delay to 1.0
     - 6
     - 0.029
     - the fixed delay
   * - SAE high
     - 0.02 to 1.0
     - 6
     - 0.015
     - the fixed delay, SAE edges of 20 ps
   * - SAE low
     - 0.02 to 1.0
     - 6
     - 0.015
     - the fixed delay, SAE edges of 20 ps

The setup searches come first.
At ss and 1.62 V, the slowest case, the setup is also searched in the sign-off's 8 mismatch samples (seeds 1 to 8, those of ``words_correct_mismatch``).
A trial there passes only when every sample reads every word, so its edge is the worst sample's.
The fixed delay is the greater of the worst setup without mismatch plus a margin of 0.25 ns and the worst sample's setup plus 0.1 ns, rounded up to 10 ps (``kasp.timing.delay_after_extraction``).
The margin covers the mismatch at the cases where it is not searched and the crossing corners (doc/crossings.rst).
On the extracted column the worst setup is 0.725 ns and the worst sample's 0.800 ns, both at ss and 1.62 V, so the delay is 0.98 ns, which ``benches/read_drive.inc`` sets for the read bench at every corner.
A word's cycle in the bench is that delay plus 1 ns, 1.98 ns.
The hold and width searches and one read of every word then run at that delay on both netlists, so that the schematic's figures stand beside the extracted ones at one delay.

The width searches drive SAE with edges of 20 ps, against the bench's 100 ps, because a pulse shorter between its 50 % points than its own edge never reaches the supply.
Every width search failed at 20 ps, so each width in the table is an edge and not the bottom of its range (design review F9).
The hold search stops at a wordline high for 0.12 ns between its 50 % points, the shortest pulse of the bench's 100 ps edges that stays above 90 % of VDD for 20 ps, which the readout needs to know which word is selected.
Where the column still reads with that wordline, the hold is given as "at most".
It reads because once WL falls, both nodes of a bit recover to VDD, and the reference (405 Ohm) recovers about twice as fast as the bitline of a 0 (810 Ohm), so the bitline stays below its reference long after the row has fallen.
That margin comes from a difference of time constants that mismatch moves, so the views will not publish a negative hold.
The constraint for the Liberty is WL held until SAE has risen.

The table below is ``doc/timing_report.rst``, generated from ``blocks/romcol/timing.json``, written by ``python -m kasp.timing -j 6`` on 2026-12-26 (331 runs in 2090 s on six cores), and ``blocks/romcol/timing_schematic.json``, written by ``python -m kasp.timing --schematic -j 6`` on the same day (313 runs in 1095 s on six cores).
Each figure is the extracted column's, with the schematic's in parentheses.

.. include:: timing_report.rst

The extracted column's setup is 0.175 to 0.25 ns longer than the schematic's at every case, because the preamplifier's outputs carry about 50 fF of wiring (section "Column after extraction").
Mismatch takes 0.075 ns of the margin at ss and 1.62 V, 30 % of it.
On the schematic the same seeds take 0.025 ns, 0.525 ns against 0.500 ns, and a probe at review with seeds 1001 to 1008 found up to 0.588 ns there.
At 0.775 ns two of the 8 samples each misread one bit of one word, bit 3 of word 15 and bit 0 of word 3, each a 0 read after a 1, and at 0.75 ns five samples misread one to six words, most of them in one bit.
So a delay that is too short fails single bits in the weakest bit's preamplifier and latch, not whole words.

SAE high runs from 0.08 ns at ff and 1.98 V to 0.20 ns at ss and 1.62 V.
When SAE falls before the StrongARM latch has resolved far enough to set the SR latch, the SR latch keeps the previous word's bit.
SAE low runs from 0.19 to 0.31 ns, the time that the reset pfets need to pull both of the StrongARM's outputs high before the next decision.
SAE to Q at the least setup is 0.27 to 0.64 ns, against 0.21 to 0.45 ns at the fixed delay, because at its least setup the latch starts from a difference of a few millivolts.
A controller that raised SAE at the least setup would therefore see Q later than at the fixed delay (design review G4).

Hand estimate of the setup
~~~~~~~~~~~~~~~~~~~~~~~~~~

The least setup is the time until the preamplifier's outputs cross, because the StrongARM latch takes the sign of its input at SAE's edge.
The latch's offset and aperture are left out, and its resolution adds to SAE to Q.
``tests/test_romcol_sim.py`` computes each term from the operating points and node admittances of ``tests/cases/romcol_hand.sp`` at tt and 1.8 V and compares it with the read bench's own print of the same interval.

.. list-table::
   :header-rows: 1

   * - term
     - hand
     - read bench
     - how
   * - wordline driver, WL to the middle of the row
     - 0.095 ns
     - 0.099 ns
     - two stages, each a half swing of its node (29.7 fF and 64.9 fF, the means of low and high) at the mean current of its switching device between VDD and VDD / 2 across it (854 uA and 2497 uA), plus a quarter of its input edge
   * - bitline crossing its reference
     - 0.149 ns
     - 0.146 ns
     - the two-node model of design review F2 with the admittances of the balanced pair (no word selected), 124.1 fF of coupling, 74.1 fF and 79.6 fF to ground
   * - preamplifier, bitline crossing to outputs crossing
     - 0.153 ns
     - 0.168 ns
     - the output pole, 2373 Ohm and 29.3 fF (0.069 ns), and the input pair's Cgs / gm, 298.6 fF over 3.56 mS (0.084 ns)
   * - setup
     - 0.398 ns
     - 0.400 ns, the least that passed (0.375 ns failed)
     -

The test allows 10 % on the crossing, 25 % on the driver and the preamplifier and 20 % on the setup.
The preamplifier's large input pair (two devices of 75 um by 0.5 um) makes Cgs / gm longer than the output pole.
Its channel charge must follow the falling bitline before the drain currents cross.

Read time beside OpenRAM
------------------------

OpenRAM's ROM compiler (1.2.48), generated for 16 words of 8 bits with this code, gives its worst clk-to-dout with its decoder on the schematic and without wiring.
The column's figures below exclude a decoder.
The least setup plus SAE to Q is the fastest read at that corner alone, with SAE placed at its own least setup.
The read time with the fixed delay of 0.98 ns is what a controller with one delay gets.
Both come from the runs of section "Sense-enable timing", on the schematic and on the merged extracted column.

.. list-table::
   :header-rows: 1

   * - corner
     - OpenRAM
     - least setup + SAE to Q, schematic
     - least setup + SAE to Q, extracted
     - read time at 0.98 ns, schematic
     - read time at 0.98 ns, extracted
   * - tt, 27 C, 1.8 V
     - 0.57 to 0.76 ns
     - 0.667 ns
     - 0.998 ns
     - 1.204 ns
     - 1.275 ns
   * - ss, 125 C, 1.62 V
     - 1.30 ns
     - 0.881 ns
     - 1.368 ns
     - 1.306 ns
     - 1.427 ns
   * - ff, -40 C, 1.98 V
     - 0.51 ns
     - 0.517 ns
     - 0.770 ns
     - 1.144 ns
     - 1.194 ns

On the schematic at tt the setup is the driver (0.099 ns), the bitline (0.146 ns) and the preamplifier (0.168 ns) in about equal parts, and after extraction the preamplifier's term nearly doubles (section "Column after extraction").
SAE to Q is the latch: after extraction 0.40 ns at tt and 0.64 ns at ss and 1.62 V when SAE comes at the least setup and the latch starts from a few millivolts, and 0.30 ns and 0.45 ns at the fixed delay, where the preamplifier's outputs have separated (0.27, 0.38, 0.22 and 0.33 ns on the schematic).
With one delay the read time at tt is bound by the setup at ss and its margin, so after extraction it stands 0.28 ns above the fastest read at tt.

Designs tried
~~~~~~~~~~~~~

Each design was searched for the setup alone with ``python -m kasp.timing --setup-only -j 2`` on 2026-12-25, and then read once at its own fixed delay, all with the latch's first sizes, before its layout enlarged it.
The swing at ss and 1.62 V is 0.128 V, 0.139 V and 0.144 V in the three, because the cell current and the load change by nearly the same factor.

.. list-table::
   :header-rows: 1

   * - cell
     - data load
     - setup at ss, 1.62 V
     - fixed delay
     - read time at tt, 1.8 V
   * - 0.6 um by 0.5 um
     - 1.6 kOhm, units of 1.41 um by 2.3 um
     - 0.625 ns
     - 0.88 ns
     - 1.135 ns
   * - 1.2 um by 0.5 um (taken)
     - 810 Ohm, units of 2.85 um by 2.3 um
     - 0.475 ns
     - 0.73 ns
     - 0.984 ns
   * - 1.9 um by 0.5 um
     - 514 Ohm, units of 2.85 um by 1.0 um
     - 0.450 ns
     - 0.70 ns
     - 0.953 ns

The second design halves the bitline's time constant and gains 0.15 ns at ss.
The third gains one more search step (25 ps) at ss and 31 ps at tt.
Its bitline is faster again, but the wordline driver carries 16 cells of 1.9 um on each row instead of 1.2 um, and the preamplifier's term does not depend on the cell.
It would also put 1 um resistor units, with a larger share of head resistance, under the ratio row, so it was not taken.

A sense enable that tracks the corner, from a replica bitline, was not built.
At tt it could save at most the spread between the worst setup and the setup at tt (0.075 ns) and part of the margin, at the cost of a replica column, a new timing port and a self-timed path to characterise.

Column after extraction
-----------------------

The column is signed off on Magic's netlist of its layout with the like fingers of each device merged (README, section "Column layout").
Its read at 0.98 ns is slower than the schematic's at every corner, and the bench's terms show where the time goes.
The figures below are bit 1 reading 0 after 1 in the read bench, on the extracted column from ``signoff run signoff/romcol.toml`` and on the schematic from ``signoff sim signoff/romcol.toml read --schematic``, both at 0.98 ns on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner, supply
     - driver (ns)
     - bitline crossing (ns)
     - preamplifier (ns)
     - read time (ns)
   * - tt, 1.8 V, schematic
     - 0.099
     - 0.146
     - 0.168
     - 1.204
   * - tt, 1.8 V, extracted
     - 0.124
     - 0.185
     - 0.319
     - 1.275
   * - ss, 1.62 V, schematic
     - 0.132
     - 0.176
     - 0.213
     - 1.306
   * - ss, 1.62 V, extracted
     - 0.169
     - 0.220
     - 0.384
     - 1.427
   * - ff, 1.98 V, schematic
     - 0.078
     - 0.119
     - 0.135
     - 1.144
   * - ff, 1.98 V, extracted
     - 0.095
     - 0.153
     - 0.266
     - 1.194

The preamplifier's term nearly doubles.
Magic's netlist gives each output of a preamplifier in the column 49.7 fF of wiring, of which 42.0 fF is the preamplifier's own layout (24.6 fF of it to the tail, under the output straps) and 7.7 fF the column's run down to the latch.
The schematic has none of it, and the sense latch's input adds only a few femtofarads more.
The bitline carries 54.1 fF of wiring, 28.1 fF of it the preamplifier's input, and the row 48.1 fF.
These shares were read from the netlist and were not separated by simulation.

The setup searches of section "Sense-enable timing" on the merged netlist repeat at ss and 1.62 V what the first search after extraction found on 2026-12-25 (0.725 ns without mismatch and 0.800 ns for the worst of the 8 samples), with the same words read in each sample at every trial.
The delay of 0.75 ns that the schematic had set was therefore short after extraction, and five of the eight samples misread words at ss and 1.62 V with it, so the read bench now raises SAE at 0.98 ns.
A search on the column before its ground bus was added found 0.725 ns without mismatch and 0.775 ns for the worst sample, with three samples failing at 0.75 ns.
The samples' results moved far more than the wiring did (0.01 fF on OUTP), which fits draws that follow the order of the devices in Magic's netlist, so that the same seeds draw differently after a change of layout; this was not checked further.
The sum of the three terms at ss and 1.62 V, 0.773 ns, stands 48 ps above the searched setup, which ``test_the_extracted_setup_follows_the_read_benchs_terms`` in ``tests/test_romcol_sim.py`` holds within 20 %.

Another code
------------

A new code changes only the drain contacts of the cell arrays.
``blocks/romcol/other_code.sh CODE`` copies the project's sources into ``build/other_code``, writes the code there, builds the netlists, the layouts and the benches' words from it, holds the copy to DRC and LVS with ``signoff run signoff/romcol.toml --only drc,lvs``, extracts and merges the column, and reads every word at tt, ss and ff at 1.8 V with the read bench on the merged netlist.
The array of the tests' second code at the least pitch is named from its difference to the product's code, so the script gives the copy's configuration the name that the copy builds.
It runs outside CI (design review F4).

On 2026-12-26 the script ran with the second code, ``tests/cases/code_second.hex`` (0x3C, 0xC3, 0x96, 0x69, 0x0F, 0xF0, 0x5A, 0xA5, 0x11, 0xEE, 0x77, 0x88, 0x24, 0xDB, 0x42, 0xBD), in 107 s.
DRC passed on all 12 cells and LVS on all 24 items, the whole flattened column among them, and every word read correctly on the extracted column at every corner.
The read bench measured its terms on bit 0 reading word 0 (0x3C) after word 15 (0xBD).

.. list-table::
   :header-rows: 1

   * - corner, 1.8 V
     - words correct
     - read time (ns)
     - SAE to Q (ns)
     - driver, bitline crossing, preamplifier (ns)
   * - tt
     - 16
     - 1.275
     - 0.295
     - 0.123, 0.183, 0.320
   * - ss
     - 16
     - 1.346
     - 0.366
     - 0.145, 0.210, 0.383
   * - ff
     - 16
     - 1.230
     - 0.250
     - 0.106, 0.159, 0.268

Sense latch after extraction
----------------------------

The StrongARM latch turns a difference between its two outputs' parasitics into offset.
When SAE rises, the reset pfets let go of OUTP and OUTN and the SAE edge couples into both; a tenth of a femtofarad more on one output lifts it by about 14 mV more than the other, against 13 fF of node.
The drawings below were each extracted and run with ``signoff sim signoff/romcol.toml latch`` and with ``signoff sim signoff/romcol.toml latch_offset --corner tt --samples 0`` (no mismatch) on 2026-12-25, and only the last is kept in the tree; the sigmas are of ``latch_offset`` at its 40 samples.
The coupling of each drawing was read from Magic's netlist, and the share of one capacitor in the offset was found by setting it to its mirror's value in a copy of that netlist and running the offset deck again.

.. list-table::
   :header-rows: 1

   * - drawing
     - SAE to Q, worst
     - flip without mismatch
     - what the extraction showed
   * - the schematic's first sizes (pair 1.0 um x 4, cross-coupled 0.5 um x 2, NAND 0.42 um x 2), the SR latch mirrored with the StrongARM, held and held_b across the cell
     - 0.82 ns at ss, 1.98 V; no decision within SAE's 0.5 ns at ss, 1.62 V
     - between -20 mV and -40 mV
     - held 10.8 fF and held_b 9.1 fF of wiring; SAE coupled 1.36 fF into OUTP and 1.00 fF into OUTN, and setting the two equal moved the flip to within 5 mV
   * - the SR latch and the inverters moved right of the StrongARM, then the devices enlarged (pair 2.0 um x 4, cross-coupled 1.5 um x 2, NAND 1.26 um x 2, inverters twice as wide)
     - 0.54 ns at ss, 1.62 V
     - +6.6 mV to +15.4 mV as the tracks were reordered
     - SAE's gate on the outer reset pfet faced the first NAND gate of the SR latch on one side only (0.18 fF more to OUTN), and the tail's met1 lay under OUTP's track alone (0.3 fF to 0.5 fF more to OUTP)
   * - OUTN and OUTP on the outermost tracks, every bar of either reaching both tracks, the risers crossing both, SAE's line on the middle track of the pfet row, 1.5 um between the StrongARM and the SR latch
     - 0.553 ns at ss, 1.62 V
     - +3.9 mV (schematic +0.02 mV)
     - equal metal on OUTN and OUTP on every layer, and 13.5 fF and 14.3 fF on them in all; the schematic truth test of ``tests/test_latch.py`` then failed its +20 mV decision after 450 ps of SAE low, because the 0.42 um reset pfets had brought the output that fell only to 1.763 V against 1.822 V on the other
   * - the reset pfets enlarged to 1.0 um x 2
     - 0.540 ns at ss, 1.62 V
     - +0.61 mV
     - the truth tests pass again; 40 samples give a sigma of 17.4 mV, of which the hand estimate puts 11.7 mV on the cross-coupled nfets
   * - the cross-coupled nfets doubled to 1.5 um x 4 (kept)
     - 0.520 ns at ss, 1.62 V
     - +0.12 mV (schematic +0.07 mV)
     - sigma 11.88 mV over 40 samples, against 9.93 mV on the schematic

The outputs of the kept drawing carry about 14 fF each, about twice the devices' own, so the latch was enlarged until SAE to Q met its 0.6 ns with the slower sign at ss and 1.62 V, 0.520 ns, against 0.374 ns on the schematic at the same sizes.
Magic's netlist of the equal-metal drawings still gave SAE 0.3 fF more to OUTN than to OUTP, and this was not traced further; the flip without mismatch of the kept drawing is +0.12 mV.
