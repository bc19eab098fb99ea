CI budget
=========

CI must end within 60 minutes on a machine of 2 cores, and the design budget is 45 minutes so that a slower machine still passes.
The run counts below are fixed by the specification.
Only the cost of a run may be cut (a lighter deck, the short form of a bench, a shorter read sequence), never a corner, a supply or a sample.
Every ngspice run uses one thread, and each worker has its own run folder.

The planned column holds the estimates of the plan.
The measured column is filled in as each design reaches sign-off, from a run pinned with ``taskset -c 0,1`` to two cores.

.. list-table::
   :header-rows: 1
   :widths: 34 8 20 14 24

   * - part
     - runs
     - cost a run
     - planned minutes
     - measured on 2 cores
   * - primitives: DRC, LVS, extraction of 25 cells, and 11 benches (7 at 3 corners, 4 at 3 corners x 3 supplies)
     - 57
     - under 1 s
     - (in the row for all designs)
     - about 57 s for the whole ``signoff run signoff/primitives.toml`` in the CI run below (spec 19.2 s)
   * - preamp ac, op, noise (4 corners x 3 supplies, the fourth the project's ``ss_passives_low``)
     - 36
     - about 1 s of CPU, more after extraction
     - under 0.5
     - in the row below
   * - preamp psrr (stretch, 4 corners)
     - 4
     - same
     - under 0.1
     - in the row below
   * - preamp offset (40 samples x 3 corners x 3 supplies) and systematic offset (4 corners x 3 supplies)
     - 372
     - about 1.1 s of CPU
     - 1 to 3
     - 224.5 s for the spec check of ``signoff run signoff/preamp.toml`` on the extracted block (532 runs)
   * - preamp supply under mismatch (40 samples x 3 corners at 1.98 V)
     - 120
     - same
     - 1
     - in the row above
   * - preamp faults (half-length load, open tail contacts, deleted outer ring), each in a copy of the project
     - 3 builds and checks
     - a rebuild, then the gain row, LVS or the ring check
     - under 1
     - 12.9 s
   * - romcol read on the merged extracted column, 17 cycles of 1.98 ns (3 x 3)
     - 9
     - 33.8 s of wall time for one read at tt and 1.8 V on 2 cores, 21.7 s of it in ngspice, with 557 MOSFET instances (2228 fingers), 112 resistors and 1829 capacitors; 168.1 s on Magic's netlist with one instance a finger. On the schematic, before the layout, a read of 1.75 ns cycles took 26.7 s (677 kit instances)
     - 2.3 to 5.6
     - 384 s for the spec check of ``signoff run signoff/romcol.toml`` in the clean-clone run at fb5ac3a below (346 s at 6b23fc6), the rows of the column, the latch and the driver together
   * - romcol read with mismatch (8 samples at tt)
     - 8
     - same
     - 2 to 5
     - in the row above
   * - romcol DC bench (3 x 3, a run selecting in turn the words of ``code_words.inc``, two for the product's code)
     - 9
     - about 13 s on the merged extracted column
     - under 0.4
     - in the row above
   * - romcol sense latch and wordline driver after extraction: ``latch`` (3 x 3), ``latch_offset`` (40 samples at tt, 14 transients of 2.3 ns each in one run) and ``driver`` (3 x 3, with the eight extracted arrays)
     - 58
     - under 1 s for a latch or driver run; one offset sample about 4.5 s of CPU
     - under 2 (the plan's row for the latch and driver cells)
     - in the romcol read row above; the column's spec check took 283 s in the clean-clone run at 3fb41e3, before the column was laid out, against 158 s at 49b4dd4, of which the 40 offset samples alone take about 94 s on 2 cores (``signoff sim signoff/romcol.toml latch_offset --corner tt -j 2``)
   * - romcol_models checks
     - about 100
     - about 12 s (estimate), the setup of the merged column and about three cycles of 1.98 ns
     - 4 to 10
     - not built yet, about 8.5 minutes on 2 cores at the same count
   * - DRC, LVS and extraction of all designs
     -
     -
     - 10
     - 37.5 s for the primitives and 7.1 s for the preamplifier; the column's nine cell arrays took 5 s of DRC, 4 s of LVS and 4 s of extraction in the clean-clone run at 49b4dd4, and with the sense latch and the wordline driver 22 s, 5 s and 5 s at 3fb41e3; with the column's layout 25 s, 15 s and 13 s in the run at fb5ac3a, and ``make merged`` (the column's extraction again and the merge) about 10 s
   * - venvs, pytest, sizing regression, builds
     -
     -
     - 8
     - about 8.5 (venvs from an empty cache, 763 tests in 323.8 s in the run at fb5ac3a, netlists, layouts and the layout checks); the latch's tests run its 40 offset samples, the driver and its hand deck after extraction and the latch inputs' op runs again (about 2 minutes), and the column's tests extract and merge it and read it once at ss and 1.62 V (about 1 minute)

The whole ``.ci/run`` on a clean clone took 750 s of wall time on 2 cores (``taskset -c 0,1``, empty HOME), with the primitives and the extracted preamplifier ending SIGNOFF PASS and the column's schematic SIGNOFF OPEN, its extracted items pending.
The last run on a clean clone before the hand-in, after the machine was restarted and with one test more, took 1097 s on 2 cores with the same results: 522 tests in 137.3 s, the spec check of the primitives 20 s, of the preamplifier 257 s and of the column 381 s.
Its spec checks of the preamplifier and the column took 33 s and 80 s longer than in the run above; where the rest of the 347 s went was not measured.
With the SAE delay set from the characterised setup, the clean-clone run of 2026-12-25 at commit bc07e63 took 581 s on 2 cores with the same results: 563 tests in 102.2 s, the spec check of the primitives 15 s, of the preamplifier 226 s and of the column 172 s.
With the cell arrays signed off and the merge tested, the clean-clone run of 2026-12-25 at commit 49b4dd4 took 563 s on 2 cores with the same results: 629 tests in 117.0 s, the spec check of the primitives 16 s, of the preamplifier 204 s and of the column 158 s.
With the sense latch and the wordline driver signed off after extraction, the clean-clone run of 2026-12-25 at commit 3fb41e3 took 837 s on 2 cores (``taskset -c 0,1``, empty HOME, while the column's crossing runs used two other cores for its first 9 minutes), with the primitives and the preamplifier ending SIGNOFF PASS and the column SIGNOFF OPEN on its pending rows alone: 727 tests in 237.7 s, the spec check of the primitives 16 s, of the preamplifier 232 s and of the column 283 s.
The column's runs are the largest part, and they will grow when the column is extracted.
With the column laid out and signed off on its merged extracted netlist, and the SAE delay raised to 0.98 ns, the clean-clone run of 2026-12-25 at commit 6b23fc6 took 1010 s on 2 cores (``taskset -c 0,1``, empty HOME, 965 MB at most), with the primitives, the preamplifier and the column all ending SIGNOFF PASS: 762 tests in 289.7 s, the spec check of the primitives 18 s, of the preamplifier 230 s and of the column 346 s, and the preamplifier's three faults 36 s.
That is 16.8 minutes against the design budget of 45.
With the column's ground bus and one test more, the clean-clone run at commit fb5ac3a, the same way and with no other job on the machine, took 1121 s (18.7 minutes) with the same results: 763 tests in 323.8 s, the spec check of the primitives 19 s, of the preamplifier 257 s and of the column 384 s, and the preamplifier's faults 38 s.
Where the 111 s more than at 6b23fc6 went was not measured beyond these steps.
With the column's benches taking their words from the code and the read bench printing SAE to Q, the clean-clone run of 2026-12-26 at commit eb4f1a6, the same way, took 1232 s (20.5 minutes), with all three ending SIGNOFF PASS: 805 tests in 324.3 s, the spec check of the primitives 20 s, of the preamplifier 296 s and of the column 447 s.
The spec checks of the preamplifier and the column took 39 s and 63 s longer than at fb5ac3a, although the column's ``dc`` bench now makes two operating points a run instead of three; where the time went was not measured.
With the SAE delay set from the characterised setup (doc/romcol.rst), a word's cycle fell from 5 ns to 1.73 ns, and one read at tt and 1.8 V from 43.7 s to 26.7 s on 2 cores.
The crossing runs of the column (doc/crossings.rst), ``python -m kasp.timing`` and ``blocks/romcol/other_code.sh`` run outside CI.
On 2026-12-26 the timing searches on the merged extracted column took 2090 s for 331 runs on six cores, those on the schematic 1095 s for 313 runs on six cores, the crossing runs of the extracted column 2437 s for 180 runs on two cores, and the column built from the second code 107 s.
A run of the column's schematic first spends its time in setup, which grows faster than the count of kit devices, because ngspice gives every instance of a kit subcircuit its own copies of the model's bins and looks models up by name.
With one kit instance a finger the column held 2284 instances, a DC run took about 115 s of setup before about 1 s of analysis, and a read was stopped before its transient ended.
The schematic twins now write the like fingers of a device as one instance with ``m`` (doc/kasp.rst), which left 653 instances, 512 of them cells (677 with the final loads), and a DC run takes 11 s.
A run of the preamplifier costs about 1.1 s of CPU, against the plan's 0.3 s, because its extracted netlist holds about 160 kit devices, each a subcircuit whose parameters ngspice evaluates at every run, and the setup alone takes about 0.85 s.
The block is extracted with "c", which keeps a run at about the schematic's cost; with "rc" one ac and one offset run at tt took 272 s together, which would put the preamplifier alone past the budget.
The ngspice cases of the preamplifier run six calls of ``signoff sim``, among them 40 offset samples, 40 supply samples, two fine sweeps and the extraction and ac run of the planted half-length load in a copy, in about 50 s.
The sizing tests solve the committed tables again and run about 60 short ngspice decks (a three-width characterisation, the check of both solutions at nine cases, and the second simulations).
``make size`` runs outside CI: 27 sweeps of 32 widths and 9 checks took 6.3 s on 2 cores.
The planned sum is 28 to 43 minutes.

Merged fingers
--------------

Magic writes one kit instance a finger, and ``python -m kasp.merge IN OUT`` writes the like fingers of each device as one instance with ``m`` and ``mult`` (doc/kasp.rst).
One operating point of each netlist, merged and unmerged, was timed at tt and 1.8 V before the column is assembled.
Each time is the median of seven runs of the deck that ``signoff sim`` wrote, run again with ``ngspice -b run.sp`` in its folder, pinned with ``taskset -c 2`` to one core of a machine with no other job (ngspice 45, one thread).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - deck at tt, 1.8 V
     - Magic's netlist
     - merged
   * - preamplifier, ``op`` of ``signoff sim signoff/preamp.toml ac op --corner tt --at vdd=1.8`` and of the same bench on the configuration that ``tests/test_merge.py`` writes in ``build/merge_test``
     - 166 instances, 160 of them MOSFETs, 0.39 s
     - 12 instances, 6 of them MOSFETs (160 when each m is counted), 0.15 s
   * - the eight cell arrays of the product's code with their loads, word 0 selected, ``signoff sim tests/cases/romcol_checks.toml arrays_op --corner tt --at vdd=1.8``
     - 256 MOSFETs and 8 rc-extracted loads, 0.55 s
     - the same 256 MOSFETs, 0.55 s

The merged preamplifier gives the gain (5.64431), bandwidth (422.5368 MHz) and supply current (239.166 uA) of Magic's netlist to the printed digits.
No two cells of an array share a row line, so an array has no like fingers and the merge leaves it as it is.
The merge pays where a device has many fingers, as in the preamplifier, whose 160 fingers become 6 instances, so the column's eight preamplifiers drop from about 1300 instances to about 50.
On the laid-out column one read at tt and 1.8 V, ``signoff sim signoff/romcol.toml read --corner tt --at vdd=1.8 --samples 0``, took 33.8 s on the merged netlist (557 MOSFET instances, 21.7 s in ngspice) and 168.1 s on Magic's (2228 MOSFET fingers, 156.2 s in ngspice, through ``-D merged=`` naming a copy of it), each one call timed once, the two at the same time on two cores each with no other job, and both read 1.2753 ns.
