KASP library manual
===================

KASP draws SKY130 analog primitives with klayout.db and writes a schematic of each with Hdl21.
Every primitive is a Python function of its parameters that returns a cell, and the schematic generator of the same name in ``kasp.schematics`` takes the same parameters and gives the same ports.
Lengths are in um and must lie on the 5 nm grid.
Every rule value that a generator uses is read from the kit's KLayout deck and Magic tech file by ``kasp.tech``, and a generator refuses a parameter set that it cannot draw exactly with a message that names the parameter.
The cells are built by ``make netlists gds`` into ``build/netlist`` and ``build/gds``, and ``kasp/cells.py`` lists every size that is built and signed off.
Each transistor finger of a schematic carries the junction of an inner finger, half of each shared diffusion stripe: ad = as = 0.28 um times half the finger width, and pd = ps = 0.28 um plus the finger width, the perimeter including the gate edge as Magic extracts it and as the models read it (``permod = 1``).
The fingers of one device on the same nets are written as one kit instance with ``m`` and ``mult`` both set to their count.
``m`` makes ngspice multiply the instance, and ``mult`` gives it the threshold mismatch of their whole area, as the kit's model divides its sigma by the root of ``l * w * mult``.
ngspice sets up each kit instance with its own copies of the model's bins, so a netlist of one instance a finger made the ROM column's setup take about 115 s; netgen compares ``m`` with the layout's separate fingers.

.. list-table::
   :header-rows: 1

   * - primitive
     - matching features
   * - ``mos``
     - shared diffusion, every stripe contacted, gate contacted at both ends
   * - ``cc_pair``
     - two-finger units in ABBA order (or ABBA over BAAB), exact common centroid, end dummies, equal drain buses
   * - ``mirror``
     - reference and outputs interleaved in a mirrored order with one common centroid, dummies at both ends, one rail for sources and body
   * - ``res_array``
     - equal units in ABAB then BABA order (for a 2:1 pair, B as two strings in parallel and BAC repeated then mirrored), exact common centroid, equal heads, dummy units at both ends, one track per net across all units
   * - ``cap_array``
     - equal units in columns of ABAB then BABA order, exact common centroid, equal met4 area and strap length, a ring of dummy units
   * - ``guard``
     - one closed tap ring in li1 and met1, contacted along its whole length

Transistors
-----------

``mos`` is a row of fingers of one device on a shared diffusion.
Every source and drain stripe is contacted over its whole width and strapped in met1, each stripe has a met2 strap of its full length, and the drains and sources are gathered on met3 buses that span the whole row.
The gate is contacted on both poly ends.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``finger_width``, ``length``
     - width of one finger and gate length, within the model bins of the device
   * - ``fingers``
     - an even count, so that the row ends on source stripes
   * - ``device``
     - ``nfet_01v8`` or ``pfet_01v8``

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - D, G, S
     - drain, gate and source
   * - VSS (nfet) or VDD (pfet)
     - the guard ring, which is also the body

The nfet sits inside a p+ ring on VSS.
The pfet sits in an n-well inside an n+ ring on VDD, and its poly contacts keep the wider spacing to p+ diffusion that the kit asks for.

``cc_pair`` is the input pair of the preamplifier, described with its signed-off sizes in the README.

Current mirror
--------------

``mirror`` is a mirror of ratio 1:N with a diode-connected reference and one or more outputs on one shared diffusion.
All fingers are grouped in two-finger units that share a drain.
One half of the row holds half the units of every device, spread evenly along it, the odd unit of the reference (if any) sits in the middle, and the second half is the first mirrored.
Every device therefore has its centroid at the middle of the row.

With ``rows`` above 1 the units sit on a grid of that many rows, each with its dummies at both ends.
The grid is point-symmetric about its centre, the reference takes the central places, and every centroid coincides in x and y.
The gates and the reference drains join on a met2 strap at the left end, the output buses on one at the right end, and each row's source bus reaches the ring at both ends.
The preamplifier's tail takes the row count that the sizing chose for the smallest block (``tail_rows`` of the answer).
The product's tail, ``mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6``, is six rows of four units (43.9 um by 23.5 um), a little wider than the input pair.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``device``
     - ``nfet_01v8`` or ``pfet_01v8``
   * - ``finger_width``, ``length``
     - one finger, within the model bins
   * - ``fingers``
     - fingers of the reference, an even count; each output has ``ratio`` times as many
   * - ``ratio``
     - N, from 1 to 16
   * - ``outputs``
     - count of outputs
   * - ``dummies``
     - dummy fingers at each end of each row
   * - ``rows``
     - rows of the grid, a divisor of the unit count (default 1)

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - IN
     - reference drain and every gate
   * - OUT, or OUT1 to OUTn
     - output drains
   * - VSS (nfet) or VDD (pfet)
     - sources, dummies and the guard ring

The gate bar leaves the row on the top side and is joined to the IN bus through a via stack beyond the left dummies.
The source bus is joined to the ring at both ends of the row.
A dummy has its gate and both diffusions on the rail.
A ratio whose units would leave two devices with an odd count is refused, because they cannot share the middle of the row.

Resistor array
--------------

``res_array`` holds two matched res_high_po resistors A and B, each made of an even count of equal units in series.
The units stand side by side 0.5 um apart in the order ABAB followed by its mirror image BABA, so that both centroids sit at the middle of the row, and each end of the row carries dummy units.
The units of a resistor are joined alternately at their bottom and top heads, so that both ports of each resistor leave at the top.

Every unit has the same head: slot contacts of the kit's size (0.19 um by 2 um) across the width, li1 over the head and a met1 pad with an mcon array.
Each head is brought up through a via1 array and a met2 stub to a met3 track of its net, and every track spans all the active units.
The precision-resistor implant, the p+ implant and the nitride cut are each drawn as one shape over the whole row.
Both heads of every dummy are strapped in met1 to the p+ guard ring, which is also the body terminal of every unit.

With ``ratio = 2``, B is two strings in parallel, each of ``units`` units, for a load and a reference load of half its value that track each other.
The units stand in the order BAC repeated and then mirrored (BACCAB for two units, where C is the second string of B), so that all three centroids coincide exactly.
Each string of B is joined and wired as A is, and both share the tracks of B's ports, so the wiring of B is half that of A as its resistance is.
A single string of half the units would have put B's second port on a bottom track, whose contacts and vias Magic extracts at about 12 Ohm against 2.4 Ohm at the top.
Series joining, heads, tracks, dummies and ring are those of the equal pair, and the cell name ends in ``_ratio2``.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``width``
     - unit width, one of the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 um
   * - ``length``
     - body length of a unit, from the kit's shortest body to any length
   * - ``units``
     - units of each resistor (each string of B at ratio 2), an even count of at least 2
   * - ``dummies``
     - dummy units at each end
   * - ``ratio``
     - 1 for two equal resistors (the default), or 2 for B of two strings like A in parallel

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - A1, A2
     - ends of resistor A
   * - B1, B2
     - ends of resistor B, the half-value one at ratio 2
   * - VSS
     - dummies, bodies and the guard ring

The shortest body is 0.51 um.
The kit's generator gives 0.5 um, but Magic takes 0.08 um of the marked body into each head and then checks the rest against the 0.35 um width rule.

MIM capacitor array
-------------------

``cap_array`` holds two matched cap_mim_m3_1 capacitors A and B on one met3 bottom plate.
The units are square and stand in a grid of columns.
Each column belongs to one capacitor, and the columns follow the order ABAB and its mirror image, so that the centroids coincide.
A ring of dummy units surrounds the grid.

Each active unit carries a via3 array over its whole MIM and a met4 top plate, and the plates of a column are strapped in met4 along the column.
The A columns run up to the CA bus in the gap below the top row of dummies, and the B columns run down to the CB bus in the gap above the bottom row, so that both capacitors have the same met4 area and the same length of strap.
The unit gap (1.15 um) leaves room for a bus between two plates at the spacing of wide met4.
A dummy is tied to the bottom plate through via3 just outside its MIM, and its via3 and met4 cover only a band along that outer edge, so that no met4 on the bottom-plate net runs beside the straps of the outer columns.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``size``
     - side of a unit MIM, at least the kit's 1 um
   * - ``units``
     - units of each capacitor
   * - ``rows``
     - rows of active units; ``units / rows`` columns of each capacitor must be an even count

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - CA, CB
     - top plates, on the met4 buses
   * - BOT
     - the shared bottom plate, on met3

The array has no tap ring, because the MIMs lie in met3 and met4 far above the substrate.
The outer columns always belong to A, and each has one side without a neighbouring strap.
Magic gives A about 0.3 % more wiring capacitance to the bottom plate than B for the signed-off sizes (below).

Guard rings
-----------

``guard`` draws a tap ring in li1 and met1 around a box, contacted along its whole length.
The transistor and resistor generators place the ring with ``guard_around``.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``inner_width``, ``inner_height``
     - the box that the ring surrounds
   * - ``kind``
     - ``p`` (p+ tap on VSS) or ``n`` (n+ tap on VDD in an n-well that covers the ring and the box)

The ring alone holds no device, so LVS cannot judge it as a cell, and it is signed off inside every cell that it surrounds.
Its schematic generator gives a cell with its one port and no device.

ROM cell array
--------------

``rom_array`` (``kasp/blocks/rom_array.py``) draws the cells of one bit of the ROM column from the code, and ``kasp.schematics.rom_array`` writes its twin with the same ports.
Each word is a row with a data cell and a reference cell, both nfet_01v8 of ``CELL_WIDTH`` by ``CELL_LENGTH`` (``kasp/blocks/romcol.py``, 1.2 um by 0.5 um).
The data column stands left of the centre line and the reference column right of it, 1.2 um apart, and every layer but the diffusion contacts is a mirror image about that line.

A cell is an island of diffusion with the drain above the gate and the source below, each 0.285 um long and contacted across the width.
The source's met1 runs outwards to the ring, so VSS never crosses the centre.
The drain's met1 pad joins the bitline above it through one via, and the drain's diffusion contacts are drawn where the word stores 0 on this bit and left out where it stores 1.
Only the contacts change with the code, so the metal of the data bitline is the same for every code and mirrors that of the reference, whose every drain is contacted.
A stored 1 leaves its drain as a diffusion of its own, which the twin writes as the floating net ``open<word>``.

A word's gate is one poly line across both columns, contacted at the centre and stacked through li1, met1 and met2 up to its met3 row line.
The row lines run from edge to edge of the cell, so that the column can strap a row across all eight slices, and the bitlines run in met2 over their columns from the bottom edge to the top edge.
The cell sits in one p+ ring, which the met3 and met2 lines cross.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``bit``
     - the bit of the word, 0 to 7
   * - ``code``
     - the code file, read by ``kasp.romcode`` (default ``blocks/romcol/code.hex``)
   * - ``row_pitch``
     - the distance between rows in um (default ``ROW_PITCH``, 4.0 um); row ``w``'s gate and row line lie at ``w * pitch + pitch / 2`` from the cell's origin

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - R0 to R15
     - met3, edge to edge
     - row lines, the gates of word 0 to 15
   * - BL
     - met2, bottom edge
     - data bitline
   * - REF
     - met2, bottom edge
     - reference bitline
   * - VSS
     - met1, the ring
     - sources and body

The least row pitch is 1.34 um, set by the spacing of the diffusion islands of two rows, and a smaller pitch is refused.
The cell is named ``rom_array_b<bit>`` for the product's code at the default pitch.
Another code adds ``_c`` and the bit's 16 stored values in hex (word 0 in the lowest bit), and another pitch adds ``_p`` and the pitch in nm.
``python -m kasp.blocks.rom_array BIT [--code FILE] [--row-pitch UM] [--out DIR]`` writes one array's GDS, and it exits with status 2 and a message on a bit outside 0 to 7, a pitch below the least one or off the grid, and every code file that ``kasp.romcode`` refuses.

``make gds netlists`` builds the eight arrays of the product's code, ``rom_array_b0`` to ``rom_array_b7`` (6.07 um by 63.54 um, 385.7 um2), and ``rom_array_b5_c96a9_p1340``, bit 5 of the second code ``tests/cases/code_second.hex`` at the least pitch (143.5 um2).
Each passes the kit's KLayout deck, Magic's full rules, LVS with device sizes and extraction in ``signoff run signoff/romcol.toml``, and the ring check of ``make checks``.
The planted fault ``flipped_bit_contact`` flips the drain contact of word 0 on bit 0 in the layout alone.
It leaves the contact out where the code stores 0 and draws it where the code stores 1, so every code that the generator can build carries the fault, and LVS fails.

The capacitance of a row line and of the reference bitline of ``rom_array_b0`` after extraction is compared in ``tests/test_rom_array.py`` with a hand calculation from the model card.
The bench is ``tests/cases/rom_array_cap.sp`` at tt on Magic's netlist, with row 0 at 1.8 V and its drains and sources at ground (both channels inverted), and the reference at 1.7 V with every row low.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - bench
     - hand calculation
   * - row 0
     - 11.64 fF
     - 12.22 fF, two gates of the oxide capacitance over 1.2 um by 0.48 um, the overlaps and fringe on both sides and 1.44 fF of extracted wiring
   * - reference bitline
     - 24.73 fF
     - 24.73 fF, 16 drain junctions of 0.342 um2 and 2.97 um (gate edge included) at 1.7 V of reverse bias, their overlaps and 12.60 fF of extracted wiring

The hand value of the row is 5 % high, because the model reduces the oxide capacitance in inversion by the depth of the channel charge, which the hand calculation leaves out.
The test allows 15 %.

Sense latch and wordline driver
-------------------------------

``sense_latch`` (``kasp/blocks/latch.py``) and ``wl_driver`` (``kasp/blocks/driver.py``) draw the ROM column's latch and wordline driver, and ``kasp.schematics.latch`` and ``kasp.schematics.driver`` write their twins.
Both take their sizes from ``kasp/blocks/romcol.py``, each a tuple of finger width in um, length in um and fingers, so that the layout and the schematic cannot part.
Each device is a row of fingers turned on its side (``kasp/blocks/logic.py``): the fingers run along x and stack along y, the gate contacts make a met1 bar on one side, the sources a met1 comb on the other, and the drains a met2 bar over the middle.
Every terminal is stretched along y to a met3 track of its net and stacked up to it, and met4 risers join the tracks of the two rows.

.. list-table::
   :header-rows: 1

   * - device
     - size (finger width x length x fingers)
   * - StrongARM tail (``TAIL``), drawn as two halves either side of the centre line
     - 2.0 um x 0.15 um x 4, so the fingers must split into two even halves
   * - input pair (``PAIR``)
     - 2.0 um x 0.15 um x 4 each
   * - cross-coupled nfets (``LATCH_N``) and pfets (``LATCH_P``)
     - 1.5 um x 0.15 um x 4 and 1.5 um x 0.15 um x 2 each
   * - reset pfets of OUTP, OUTN, xp and xn (``RESET``)
     - 1.0 um x 0.15 um x 2 each
   * - the SR latch's NAND nfets and pfets (``NAND_N``, ``NAND_P``)
     - 1.26 um x 0.15 um x 2 each
   * - output inverters (``BUFFER_N``, ``BUFFER_P``), the first and then the one that drives Q
     - nfets 0.84 um x 2 and 1.68 um x 2, pfets 1.68 um x 2 and 3.36 um x 2, all 0.15 um long
   * - wordline driver (``FIRST_N``, ``FIRST_P``, ``SECOND_N``, ``SECOND_P``)
     - 1.0 um x 2 and 2.0 um x 2, then 2.0 um x 4 and 4.0 um x 4, all 0.15 um long

The sense latch has its nfets in one row inside a p+ ring, above its pfets in an n-well inside an n+ ring.
The StrongARM's devices are mirror images about x = 0: from the centre line outwards the tail half, the input device and the cross-coupled nfet, and in the pfet row the cross-coupled pfet, the output reset and the inner-node reset.
The SR latch and the two inverters stand right of the StrongARM, 1.5 um clear of it, so that no gate of theirs faces one side's SAE gate and not the other's.
The wiring gives the two halves the same parasitics, since the StrongARM turns a difference of a fraction of a femtofarad between its outputs into millivolts of offset (doc/romcol.rst):

* OUTN and OUTP take the outermost tracks of both rows, OUTN the bottom one and OUTP the top one, over one span, and every gate and drain bar of either reaches both tracks.
* xn lies two tracks from OUTN and xp two tracks from OUTP.
* The risers of OUTN, OUTP, xn, xp and SAE run from the top track of the nfet row to the bottom track of the pfet row, so that each crosses both outputs' tracks.
* SAE's line from side to side is the middle track of the pfet row.

``tests/test_latch_layout.py`` holds the mirror image of every StrongARM device and equal metal, layer by layer from li1 to met4, on OUTN and OUTP, on xn and xp, and on the two halves of the tail.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - INP, INN
     - met4, top edge
     - inputs, from the preamplifier's OUTP and OUTN
   * - SAE
     - met3, left and right edges, one line
     - sense enable, rising edge decides
   * - Q
     - met4, bottom edge
     - data out
   * - VDD, VSS
     - met1, the rings
     - supplies and bodies

The drawn latch is 36.96 um by 14.09 um (520.6 um2), within the preamplifier's 46.19 um.

``wl_driver`` draws its two inverters side by side in one row pitch (``row_pitch``, default ``ROW_PITCH``), the nfets in a p+ ring on the left and the pfets in an n+ ring in an n-well on the right.
The rings' bottom and top sides are centred on y = 0 and y = the pitch, so that drivers stacked at the pitch share them, and a column of 16 keeps a ring around every device.
IN is a met3 track from the left edge 1 um below the middle of the pitch, and OUT a met3 track to the right edge at the middle of the pitch, the height of row 0's line in ``rom_array``.
The drawn driver is 17.62 um by 4.77 um, its rings' outer halves included.

Both cells pass the kit's KLayout deck, Magic's full rules, LVS with device sizes and extraction in ``signoff run signoff/romcol.toml``, and the ring check of ``make checks``.

Blocks
------

A block is a placement of signed-off cells and the wiring between them.
``kasp.place`` copies a cell into the block's layout and places it with ``Placed``, a cell with its offset, a turn by a multiple of 90 degrees and a mirror about the x axis, whose pins, box and shapes come back in block coordinates.
``via3`` and ``tracks`` are the via row and the track finder that the preamplifier and the column share.

``romcol`` (``kasp/blocks/column.py``) draws the ROM column from the sizes of ``kasp/blocks/romcol.py``, and ``kasp.schematics.romcol`` writes its schematic.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``code``
     - the code file, read by ``kasp.romcode`` for every array (default ``blocks/romcol/code.hex``)
   * - ``sizing``
     - the preamplifier's sizing answer (default ``blocks/preamp/sizing.json``)
   * - ``kit``
     - the process kit, which must be sky130A

The slices stand at the preamplifier's width plus ``CHANNEL`` (4 um), which holds the reference of one slice and the bias and bitline risers of the next.
A narrower preamplifier widens the pitch where needed, so that the ground riser keeps 1 um of met4 clearance to OUTP and to the next slice's Q.
The first slice starts ``LATCH_CLEARANCE`` (5.5 um) right of the VDD spine, because its mirrored latch reaches 4.11 um left of its preamplifier.
VDD is a met4 bus along the top with a riser down each slice, and VSS a met4 bus over the outer ring's bottom side with a riser up each slice to the preamplifier's ring, so that the supply currents of the slices (up to about 0.73 mA each while a word is read at tt, the tail's 220 uA and two cells of about 257 uA) do not run through the rings' met1 of 0.41 um.
The ground riser stands midway between OUTP and the next slice's Q, and it is moved left where its via stacks would miss the preamplifier's ring or come within met2 spacing of the next slice's bias riser.
Where no place meets all four bounds, the layout is refused.
Every rectangle of the routing lies on the 5 nm grid, a via stack that passes through met3 carries a met3 pad of the layer's least area, and the labels of the placed cells are removed, so that Magic does not join two nets that share a label.

Layout checks
-------------

``make checks`` runs the project's own layout checks on every built cell.

.. list-table::
   :header-rows: 1

   * - check
     - what fails
   * - ``kasp.checks.ring``
     - a tap ring that is not one closed loop, is left uncovered by li1 or met1, has a gap between contacts longer than two contact spacings and one contact, or leaves a gate or resistor body outside it (every cell but the MIM arrays); in a cell with nfets and pfets, an nfet gate outside a p+ loop, a pfet gate outside an n+ loop or outside an n-well, a loop with no implant, or a fault of any loop
   * - ``kasp.checks.bodies``
     - a res_high_po body whose drawn width or length differs from the schematic's w and l by more than 1 %, a count that differs, or an unreadable layout or netlist; LVS does not compare resistor bodies

The body check reads each body as the poly-resistor marker over poly inside the precision-resistor implant, with its length along the axis on which the poly runs on into the heads.
It takes the schematic's width from ``w`` or from the width code of a fixed-width device name, and follows the subcircuits below the top cell.

Signed-off sizes
----------------

Every primitive size in ``kasp/cells.py`` passes the kit's KLayout deck, Magic's full rules, netgen LVS and Magic extraction in ``signoff run signoff/primitives.toml``.
The resistor arrays are extracted with wire resistance (``parasitics = "rc"``), so that the wiring counts in each resistance.
The specification's rows hold the first size of each primitive, and the project's own rows hold the second size to the same bound.
The edge sizes at the end of ``kasp/cells.py`` are held to DRC, LVS and extraction with no bench.

.. list-table::
   :header-rows: 1

   * - row
     - cell
     - bound
     - worst figure (corner)
   * - ``load_match``
     - ``res_array_w1410_l6800_u2_d1``, the preamplifier load pair
     - 0.5 %
     - 0.017 % (ff)
   * - ``load_narrow_match``
     - ``res_array_w690_l4000_u4_d2``
     - 0.5 %
     - 0.015 % (ff)
   * - ``cap_match``
     - ``cap_array_s5000_u4_r2``
     - 1 %
     - 0.35 % (ff)
   * - ``cap_row_match``
     - ``cap_array_s3000_u2_r1``
     - 1 %
     - 0.57 % (ff)
   * - ``mirror_ratio``
     - ``mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6``, the preamplifier tail 1:11
     - 2 %
     - 0.52 % (ss, 1.62 V)
   * - ``mirror_dual_ratio``
     - ``mirror_nfet_w500_l500_f2_n4_o2_d2``
     - 2 %
     - 1.48 % (ss, 1.62 V)
   * - ``pmirror_ratio``
     - ``mirror_pfet_w4000_l1000_f4_n1_o8_d2``, the column's eight 20 uA sources
     - 2 %
     - 1.19 % (ff, 1.62 V)
   * - ``load_ratio_match``
     - ``res_array_w2850_l2300_u2_d1_ratio2``, the column's data load and its half-value reference
     - 0.5 % of 2
     - 0.100 % (ff)
   * - ``pmirror_single_ratio``
     - ``mirror_pfet_w2000_l1000_f2_n2_o1_d2``
     - 2 %
     - 1.61 % (ff, 1.62 V)

The worst figures come from ``signoff sim signoff/primitives.toml BENCH`` on the extracted cells at tt (27 C), ss (125 C, resistors and capacitors high) and ff (-40 C, low), the runs that ``signoff run`` makes.
The mirror benches feed 20 uA into IN, hold every output at half the supply and print the error of each output against the ratio.
The load benches hold each resistor across 0.37 V (the ratio bench across the column's 0.15 V), and the capacitor benches drive one top plate at 1 MHz with the other plate and the bottom plate at AC ground.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - bench
     - hand calculation
   * - load resistance, A and B
     - 3708.1 and 3707.6 Ohm
     - 3688.0 Ohm, from 325 Ohm per square over the model's effective squares and the model's head resistance
   * - MIM capacitance, CA and CB
     - 234.03 and 233.32 fF
     - 4 x 53.05 fF of MIM area and edge, plus the extracted wiring of each plate
   * - tail mirror output at 1.8 V
     - 219.79 uA
     - 11 x 20 uA

The bench reads the load 0.55 % above the model alone, because Magic's resistance extraction also counts the slot contacts of each head and the wiring.
These comparisons are held by ``tests/test_estimates.py``.

The reference of the tail mirror sits at 0.93 V at tt and 1.8 V, and that of the pfet mirror at a source-gate voltage of 1.06 to 1.25 V.

Merged extracted netlists
-------------------------

Magic writes one kit instance a finger, and ngspice's setup grows with the count of kit instances.
``python -m kasp.merge IN OUT`` writes a netlist from ``signoff extract`` again with the like parallel fingers of each MOSFET as one instance with ``m`` and ``mult`` set to their count.
Fingers are alike when they share the model, W, L, every other parameter, the gate and body nets and the pair of drain and source nets in either order.
Two fingers that differ only in their gate net or only in their length stay apart.
The merged instance keeps the first finger's name and orientation, and a finger with drain and source exchanged counts its source junction on the drain side.
Every other line (resistors, parasitic capacitors, comments, the subcircuit line with its port order) is kept in order, and net names are unchanged.

Magic puts the whole junction of a shared diffusion on one finger and writes zero on the others.
The kit's cards take W times nf off each instance's pd and ps (``permod = 1``), and a probe at 0.9 V showed that a side with no perimeter beyond the gate edge counts as zero, not as negative.
The merged instance therefore takes sum(ad) / N and sum(max(pd - W nf, 0)) / N + W nf on each side, which gives exactly the unmerged junction once ``m`` multiplies it.
``mult`` keeps the threshold mismatch of the whole gate area, as in the schematic twins.

``tests/test_merge.py`` holds the merged preamplifier to the gain, bandwidth and supply current of Magic's netlist at tt and 1.8 V within 0.5 %, through ``signoff sim`` on a configuration with ``extracted`` set to the merged netlist.
The merge refuses a missing or empty file, a netlist with no subcircuit or an unclosed one, an instance line with too few fields, and a parameter that is not a number.
A number may carry a SPICE scale (``k``, ``meg``, ``m``, ``u`` and the others), because Magic writes a large junction that way, as ``ps=2.5357k`` on the dummy that holds the column's substrate perimeter.
The run times are in doc/budget.rst.
