Crossings
=========

The specification's corners pair each process with one temperature and with the passives that move the same way (ss with high resistors and capacitors at 125 C, ff with low ones at -40 C).
The crossings below break those pairings, so that a design that meets the rows only where its weaknesses cancel is found.
They are run outside CI on the schematic and on the extracted layout of the preamplifier and of the ROM column.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - resistors and capacitors
     - case
   * - ``slow_cold``
     - ss
     - -40 C
     - high
     - slow and cold
   * - ``fast_hot``
     - ff
     - 125 C
     - low
     - fast and hot at low supply
   * - ``ss_passives_low``
     - ss
     - 125 C
     - low
     - passives against transistors
   * - ``ff_passives_high``
     - ff
     - -40 C
     - high
     - passives against transistors
   * - ``tt_passives_low``
     - tt
     - 27 C
     - low
     - passives against transistors
   * - ``tt_passives_high``
     - tt
     - 27 C
     - high
     - passives against transistors

Configuration
-------------

``blocks/preamp/crossings.toml`` includes ``signoff/preamp.toml``, and through it the locked limits, unchanged.
It adds five of the corners, and ``ss_passives_low`` comes from ``signoff/preamp.toml`` itself.
Every row runs at 1.62, 1.8 and 1.98 V at each corner, and psrr at 1.8 V.
The locked offset row names its corners, so the configuration adds the row ``offset_crossings`` with the same bound, 40 mismatch samples and the six crossing corners.

The schematic figures below come from this command, run on 2026-12-25 pinned to two cores (``taskset -c 0,1``), which took 426 s for 780 runs:

.. code-block:: sh

   signoff sim blocks/preamp/crossings.toml op ac noise offset psrr --schematic \
       --corner slow_cold,fast_hot,ss_passives_low,ff_passives_high,tt_passives_low,tt_passives_high \
       --out build/study/crossings

Results on the schematic
------------------------

These figures are those of the first tail mirror (1 um fingers of 0.5 um width), before design review F6 enlarged it.
Each figure is the worst of the three supplies at its corner, and the supply where it falls is given in parentheses.
Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (V/V)
     - bandwidth (MHz)
     - supply (uA)
     - noise (nV/rtHz)
     - offset sigma (mV)
     - pair margin (mV)
     - tail margin (mV)
   * - limit
     - at least 4
     - at least 300
     - at most 250
     - at most 10
     - at most 4
     - at least 50
     - at least 50
   * - ``slow_cold``
     - 6.838 (1.62)
     - 576.1 (1.62)
     - 239.9 (1.98)
     - 6.116 (1.62)
     - 1.081 (1.98)
     - 589 (1.62)
     - 381 (1.62)
   * - ``fast_hot``
     - 4.316 (1.62)
     - 745.4 (1.62)
     - 243.2 (1.98)
     - 8.640 (1.62)
     - 1.164 (1.98)
     - 487 (1.62)
     - 429 (1.62)
   * - ``ss_passives_low``
     - 4.142 (1.62)
     - 715.3 (1.62)
     - 241.5 (1.98)
     - 8.817 (1.62)
     - 1.174 (1.98)
     - 529 (1.62)
     - 336 (1.62)
   * - ``ff_passives_high``
     - 7.103 (1.62)
     - 600.8 (1.62)
     - 241.6 (1.98)
     - 6.015 (1.62)
     - 1.074 (1.98)
     - 545 (1.62)
     - 453 (1.62)
   * - ``tt_passives_low``
     - 4.776 (1.62)
     - 765.2 (1.62)
     - 241.5 (1.98)
     - 7.116 (1.62)
     - 1.118 (1.98)
     - 593 (1.62)
     - 407 (1.62)
   * - ``tt_passives_high``
     - 6.234 (1.62)
     - 571.3 (1.62)
     - 241.5 (1.98)
     - 7.049 (1.62)
     - 1.113 (1.98)
     - 502 (1.62)
     - 406 (1.62)

The supply rejection reads 199.96 to 200.0 dB at every crossing, the floor of a balanced schematic.
The gain is the row with the least margin, 3.6 % at ``ss_passives_low`` and 1.62 V, where the transistors are slow and hot and the loads are low.
Noise is next, 8.82 nV/rtHz at the same corner.
The bandwidth on the schematic has no layout wiring and stays far above its row.

After extraction
----------------

The same configuration was run on the extracted block (``c`` extraction, as signed off) on 2026-12-25, pinned to two cores, and took 558 s for 1038 runs.
The configuration now also holds the project's rows ``systematic_offset``, ``output_pole_match`` and ``supply_current_mismatch`` of ``signoff/preamp.toml``, and sign-off ran the last at the crossing corners too.

.. code-block:: sh

   signoff sim blocks/preamp/crossings.toml op ac noise offset psrr \
       --corner slow_cold,fast_hot,ss_passives_low,ff_passives_high,tt_passives_low,tt_passives_high \
       --out build/study/crossings_extracted

Every row is met at every crossing.
Each figure is the worst of the three supplies, and the supply where it falls is given in parentheses.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (V/V)
     - bandwidth (MHz)
     - supply (uA)
     - noise (nV/rtHz)
     - offset sigma (mV)
     - pair margin (mV)
     - tail margin (mV)
     - supply, mean + 3 sigma (uA)
   * - limit
     - at least 4
     - at least 300
     - at most 250
     - at most 10
     - at most 4
     - at least 50
     - at least 50
     - at most 250
   * - ``slow_cold``
     - 6.944 (1.62)
     - 376.8 (1.62)
     - 239.7 (1.98)
     - 6.093 (1.62)
     - 1.074 (1.98)
     - 582 (1.62)
     - 337 (1.62)
     - 245.9 (1.98)
   * - ``fast_hot``
     - 4.333 (1.62)
     - 472.0 (1.62)
     - 240.9 (1.98)
     - 8.631 (1.62)
     - 1.147 (1.62)
     - 486 (1.62)
     - 345 (1.62)
     - 245.6 (1.98)
   * - ``ss_passives_low``
     - 4.186 (1.62)
     - 461.7 (1.62)
     - 240.2 (1.98)
     - 8.785 (1.62)
     - 1.156 (1.62)
     - 525 (1.62)
     - 287 (1.62)
     - 244.6 (1.98)
   * - ``ff_passives_high``
     - 7.174 (1.62)
     - 385.7 (1.62)
     - 240.4 (1.98)
     - 6.001 (1.62)
     - 1.067 (1.98)
     - 542 (1.62)
     - 386 (1.62)
     - 246.9 (1.98)
   * - ``tt_passives_low``
     - 4.825 (1.62)
     - 490.4 (1.62)
     - 240.3 (1.98)
     - 7.096 (1.62)
     - 1.104 (1.98)
     - 590 (1.62)
     - 342 (1.62)
     - 245.7 (1.98)
   * - ``tt_passives_high``
     - 6.296 (1.62)
     - 370.5 (1.62)
     - 240.3 (1.98)
     - 7.029 (1.62)
     - 1.102 (1.98)
     - 499 (1.62)
     - 342 (1.62)
     - 245.7 (1.98)

The supply rejection reads 139.2 to 142.1 dB without mismatch, the floor of the balanced block, at every crossing.
The single-ended poles differ by 0.19 to 0.21 %, and the systematic offset stays below 2e-9 mV, at every crossing.
The gain keeps the least margin, 4.6 % at ``ss_passives_low`` and 1.62 V, a little more than on the schematic because the extracted block's gain is 1.1 % higher there.
The bandwidth falls to 370.5 MHz at ``tt_passives_high``, where the resistors are high, against 348.2 MHz at the specification's ss corner, so the extracted wiring leaves no crossing under the row.
No crossing needed a mend, and no row was added.

The first sizing missed
-----------------------

The same command on the first sizing (40 fingers, 3.0 kOhm loads, a swing of 0.6 V at a 200 uA tail with a 1:10 mirror) gave 3.863 V/V at ``ss_passives_low`` and 1.62 V, 3.927 V/V at 1.8 V and 3.982 V/V at 1.98 V, under the row's 4 V/V.
Every other figure met its row at every crossing, the least margins being noise at 9.066 nV/rtHz and gain at ``fast_hot`` with 4.014 V/V, both at 1.62 V.

The gain of a resistor-loaded pair is close to gm/Id times half the swing, so it falls with the load.
At ss and 125 C the low resistors give 0.753 of the load of the ss corner, and the gain fell to 0.765 of its value there.
The design was mended through the sizing: its gain target rose from 5.0 to 5.4 V/V (4 / 0.765 and 3 % more), and the swing and the tail rose together to 0.66 V and 220 uA.
The bandwidth goes as Itail / (Vsw C), so the load, the width and the bandwidth stayed where they were, and the cost is 20 uA of supply current.
The tail mirror became 1:11, with four reference fingers of 0.5 um, so that the reference keeps its 2 um at 20 uA.

The case is kept as the corner ``ss_passives_low`` of ``signoff/preamp.toml``, so every row without its own corners holds there in CI.
The least supply margin of the mended design is 243.2 uA at ``fast_hot`` and 1.98 V, 2.7 % under the row's 250 uA.

ROM column
----------

``blocks/romcol/crossings.toml`` includes ``signoff/romcol.toml``, and through it the locked limits, unchanged, and adds the six corners.

On the schematic
~~~~~~~~~~~~~~~~

The read bench raised SAE 0.75 ns after WL in these runs, the fixed delay on the schematic at the time, and the ``dc`` bench selected 0x00, 0xFF and 0x55.
The figures below come from this command on the column's schematic with the sense latch at the sizes of its layout, run on 2026-12-25 pinned to two cores, which took 563 s for 18 dc runs, 18 reads and 8 mismatch samples of the read at each corner, at the corner's own supply.

.. code-block:: sh

   signoff sim blocks/romcol/crossings.toml dc read --schematic \
       --corner slow_cold,fast_hot,ss_passives_low,ff_passives_high,tt_passives_low,tt_passives_high \
       --out build/study/crossings_romcol

Every word reads correctly at every crossing, supply and sample, and every row is met.
Each figure is the worst of the three supplies, and the supply where it falls is given in parentheses.

.. list-table::
   :header-rows: 1

   * - corner
     - read time (ns)
     - bitline crossing (ns)
     - tail current (uA)
     - pair margin (mV)
     - tail margin (mV)
   * - limit
     - at most 10
     -
     - 198 to 242
     - at least 50
     - at least 50
   * - ``slow_cold``
     - 1.070 (1.62)
     - 0.181 (1.62)
     - 203.5 to 215.1
     - 173.5 (1.98)
     - 364.3 (1.62)
   * - ``fast_hot``
     - 0.993 (1.62)
     - 0.134 (1.62)
     - 214.5 to 222.7
     - 216.0 (1.98)
     - 400.3 (1.62)
   * - ``ss_passives_low``
     - 1.076 (1.62)
     - 0.139 (1.62)
     - 211.0 to 219.8
     - 285.5 (1.98)
     - 358.7 (1.62)
   * - ``ff_passives_high``
     - 0.984 (1.62)
     - 0.171 (1.62)
     - 210.0 to 220.8
     - 113.4 (1.98)
     - 392.0 (1.62)
   * - ``tt_passives_low``
     - 1.023 (1.62)
     - 0.137 (1.62)
     - 209.9 to 219.4
     - 298.8 (1.98)
     - 395.6 (1.62)
   * - ``tt_passives_high``
     - 1.024 (1.62)
     - 0.173 (1.62)
     - 209.7 to 219.3
     - 97.6 (1.98)
     - 371.0 (1.62)

The worst read time, 1.076 ns at ``ss_passives_low`` and 1.62 V, is within 4 ps of the ss corner's 1.079 ns, because the read time at one fixed delay is the delay and the latch.
The slowest bitline, 0.181 ns at ``slow_cold`` and 1.62 V, comes with the high loads, and there the preamplifier's outputs cross 0.496 ns after WL, 0.25 ns before SAE.
Among the crossings the pair margin is least at ``tt_passives_high`` and 1.98 V (97.6 mV), where the high loads widen the swing, against 91.3 mV at the specification's ss corner.
In the mismatch samples the read time moved by 0.8 ps in sigma at most.
No crossing needed a mend, and no row was added.


After extraction
~~~~~~~~~~~~~~~~

The same configuration was run on the merged extracted column on 2026-12-26, with SAE 0.98 ns after WL and the ``dc`` bench's words taken from the code (0x00 and 0xFF).
The read's 8 mismatch samples were run at every supply of every crossing, not only at the corner's own supply, which the ``--at`` sweep applies to the sampled row too.
The command below, pinned to two cores (``taskset -c 6,7``) while the timing searches of doc/romcol.rst used the others, took 2437 s for 18 dc runs, 18 reads and 144 sampled reads.

.. code-block:: sh

   signoff sim blocks/romcol/crossings.toml dc read \
       --corner slow_cold,fast_hot,ss_passives_low,ff_passives_high,tt_passives_low,tt_passives_high \
       --at vdd=1.62,1.8,1.98 --out build/study/crossings_romcol_extracted

Every word reads correctly at every crossing, supply and sample, and every row is met.
Each figure is the worst of the three supplies, and the supply where it falls is given in parentheses.
The setup terms are the read bench's driver, bitline crossing and preamplifier for bit 1 reading word 2 after word 1, up to the preamplifier's outputs crossing, against the 0.98 ns at which SAE rises.

.. list-table::
   :header-rows: 1

   * - corner
     - read time (ns)
     - bitline crossing (ns)
     - setup terms (ns)
     - tail current (uA)
     - pair margin (mV)
     - tail margin (mV)
   * - limit
     - at most 10
     -
     -
     - 198 to 242
     - at least 50
     - at least 50
   * - ``slow_cold``
     - 1.410 (1.62)
     - 0.229 (1.62)
     - 0.741 (1.62)
     - 204.8 to 216.4
     - 170.9 (1.98)
     - 361.8 (1.62)
   * - ``fast_hot``
     - 1.301 (1.62)
     - 0.170 (1.62)
     - 0.597 (1.62)
     - 213.6 to 221.8
     - 212.1 (1.98)
     - 398.9 (1.62)
   * - ``ss_passives_low``
     - 1.422 (1.62)
     - 0.175 (1.62)
     - 0.648 (1.62)
     - 211.2 to 220.0
     - 282.5 (1.98)
     - 358.3 (1.62)
   * - ``ff_passives_high``
     - 1.287 (1.62)
     - 0.216 (1.62)
     - 0.674 (1.62)
     - 207.5 to 218.1
     - 111.7 (1.98)
     - 388.7 (1.62)
   * - ``tt_passives_low``
     - 1.342 (1.62)
     - 0.174 (1.62)
     - 0.603 (1.62)
     - 209.4 to 218.8
     - 294.9 (1.98)
     - 394.1 (1.62)
   * - ``tt_passives_high``
     - 1.345 (1.62)
     - 0.218 (1.62)
     - 0.719 (1.62)
     - 209.2 to 218.8
     - 93.6 (1.98)
     - 369.0 (1.62)

The worst read time, 1.422 ns at ``ss_passives_low`` and 1.62 V, stays within 5 ps of the ss corner's 1.427 ns, because with one fixed delay the read time is that delay and the latch.
The setup terms are largest at ``slow_cold`` and 1.62 V, 0.741 ns against 0.773 ns at the ss corner, so no crossing reads closer to SAE than the specification's corners do.
The high loads slow the bitline most (0.229 ns at ``slow_cold``) and widen the swing, so the pair margin is least at ``tt_passives_high`` and 1.98 V, 93.6 mV against 87.3 mV at the ss corner.
The lowest tail, 204.8 uA at ``slow_cold`` and 1.62 V, keeps 6.8 uA above its row.
In the samples the read time moved by at most 2.2 ps in sigma (``ss_passives_low``, 1.62 V), and the slowest sample read in 1.432 ns.
No crossing needed a mend, and no row was added.
