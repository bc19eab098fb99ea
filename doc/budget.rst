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
   * - primitives: DRC, LVS, extraction of 22 cells, and 10 benches (6 at 3 corners, 4 at 3 corners x 3 supplies)
     - 54
     - under 1 s
     - (in the row for all designs)
     - 14.8 s for the whole ``signoff run signoff/primitives.toml``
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
   * - preamp offset (40 samples x 3 corners x 3 supplies)
     - 360
     - about 1.1 s of CPU
     - 1 to 3
     - 211 s for the whole ``signoff run signoff/preamp.toml`` on the schematic (400 runs)
   * - preamp half-length fault (gain row)
     - 9
     - same
     - under 0.2
     - not built yet
   * - romcol read, short form (3 x 3)
     - 9
     - 30 to 75 s (estimate)
     - 2.3 to 5.6
     - not built yet
   * - romcol read with mismatch (8 samples at tt)
     - 8
     - 30 to 75 s (estimate)
     - 2 to 5
     - not built yet
   * - romcol bias DC bench (3 x 3)
     - 9
     - under 5 s
     - under 0.4
     - not built yet
   * - romcol_models checks
     - about 100
     - 5 to 12 s (estimate)
     - 4 to 10
     - not built yet
   * - DRC, LVS and extraction of all designs
     -
     -
     - 10
     - primitives only, within the 14.8 s above
   * - venvs, pytest, sizing regression, builds
     -
     -
     - 8
     - 2.0 (venvs from an empty cache, 350 tests in 71.8 s with the sizing's 65 and the preamplifier's 40, netlists, layouts and the layout checks)

The whole ``.ci/run`` on a clean clone took 369 s of wall time on 2 cores (``taskset -c 0,1``, empty HOME), with ``signoff/primitives.toml`` and ``signoff/preamp.toml`` as its sign-off configurations.
A run of the preamplifier costs about 1.1 s of CPU, against the plan's 0.3 s, because its netlist holds 146 kit devices, each a subcircuit whose parameters ngspice evaluates at every run, and the setup alone takes about 0.85 s.
The 11 ngspice cases of the preamplifier run four calls of ``signoff sim``, among them 40 offset samples and two fine sweeps, in about 30 s.
The sizing tests solve the committed tables again and run about 60 short ngspice decks (a three-width characterisation, the check of both solutions at nine cases, and the second simulations).
``make size`` runs outside CI: 27 sweeps of 32 widths and 9 checks took 6.3 s on 2 cores.
The planned sum is 28 to 43 minutes.
