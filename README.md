# KASP

KASP is a Python library of SKY130 analog layout primitives. Each primitive is a generator that draws its own shapes with klayout.db and returns a cell, and each has an Hdl21 generator that writes the matching schematic with the same ports. The library is proved by blocks built only from its primitives: a resistor-loaded sense preamplifier, sized by a characterise-then-solve script, and a 16-word by 8-bit contact-programmed NOR ROM column read through it. Every cell is checked in DRC and LVS, extracted, and simulated again at every corner of the specification.

All five primitives of the request are drawn and signed off in several sizes: the common-centroid nfet_01v8 pair with dummies (`cc_pair`), the matched res_high_po load array (`res_array`), the cap_mim_m3_1 array (`cap_array`), the current mirror in both device types (`mirror`) and the p+ and n+ guard rings (`guard`), with the multi-finger transistor (`mos`) beneath them. Both blocks follow. The library manual, doc/kasp.rst, gives each primitive's parameters, ports and matching features, and the figures of every signed-off size.

## Primitives

| primitive | parameters | ports | matching features |
|---|---|---|---|
| `mos` | `finger_width`, `length` (um), `fingers` (even), `device` (`nfet_01v8` or `pfet_01v8`) | D G S VSS (VDD for the pfet) | shared diffusion, contacts on every source and drain, gate contacts on both poly ends, p+ ring (n+ ring in an n-well for the pfet) |
| `cc_pair` | `finger_width`, `length` (um), `fingers` per device (a multiple of 4), `dummies` per end, `rows` (1 or 2) | DA DB GA GB S VSS | two-finger units sharing a drain, ABBA in one row or ABBA over BAAB in two rows, so both centroids coincide exactly; rows end on source stripes; end dummies with gate on VSS and diffusion on S; every met3 bus spans the whole row |
| `mirror` | `device`, `finger_width`, `length` (um), `fingers` of the reference (even), `ratio` (1 to 16), `outputs`, `dummies` per end, `rows` (a divisor of the unit count) | IN, OUT or OUT1 to OUTn, VSS (VDD for the pfet) | two-finger units of the reference and every output in a mirrored order, or on a point-symmetric grid of rows with the reference at the centre, so all centroids coincide; diode-connected reference; dummies at both ends of each row on the rail |
| `res_array` | `width` (a kit width), `length` (um), `units` per resistor (even), `dummies` per end, `ratio` (1, or 2 for B of half the value) | A1 A2 B1 B2 VSS | equal units in series, ABAB then BABA, so both centroids coincide; at ratio 2, B is two strings like A in parallel, BAC repeated then mirrored; equal slot-contact heads; dummies tied to the p+ ring |
| `cap_array` | `size` (um), `units` per capacitor, `rows` | CA CB BOT | columns of units in ABAB then BABA order on one bottom plate; equal met4 straps and buses; a ring of dummy units tied to the bottom plate |
| `guard` | `inner_width`, `inner_height` (um), `kind` (`p` or `n`) | VSS (p) or VDD (n) | continuous tap ring in li1 and met1, contacted along its whole length; the n+ ring sits in an n-well |

Gate A leaves each row on the top side and gate B on the bottom side, with drain A and drain B on met3 buses on their own sides. In two rows the second row is the mirror image of the first with A and B exchanged, joined by straps at the two ends, so the drain wiring of A and B is the same.

The ring alone has no device, so LVS cannot judge it as a cell of its own, and it is signed off inside every cell that it surrounds. The MIM array has no ring, because its devices lie in met3 and met4.

Every generator refuses a parameter set that it cannot draw exactly with a message that names the parameter, and stops on a kit other than sky130A. Design-rule values come from the kit's KLayout deck and Magic tech file, read by `kasp/tech.py`.

## Signed-off cells

Every primitive size in `kasp/cells.py` is signed off in `signoff/primitives.toml`, and the cell arrays of the ROM column in `signoff/romcol.toml`. The cells that a row of the specification or of the project holds are these:

| cell | size | row |
|---|---|---|
| `cc_pair_w1875_l500_f32_d2_r2` | the plan's input pair: 32 fingers of 1.875 um per device (W = 60 um), L = 0.5 um, two rows (the preamplifier's 40-finger pair is signed off inside the block) | `pair_drain_match` |
| `cc_pair_w1000_l500_f8_d2_r1` | 8 fingers of 1 um per device, L = 0.5 um, one row | `pair_row_drain_match` |
| `res_array_w1410_l6800_u2_d1` | the plan's loads: two units of 1.41 um by 6.8 um each (3.7 kOhm at tt); the preamplifier's 5.305 um loads are signed off inside the block | `load_match` |
| `res_array_w690_l4000_u4_d2` | four units of 0.69 um by 4 um each (9.7 kOhm at tt) | `load_narrow_match` |
| `cap_array_s5000_u4_r2` | four 5 um units each, two rows (234 fF at tt) | `cap_match` |
| `cap_array_s3000_u2_r1` | two 3 um units each, one row (48 fF at tt) | `cap_row_match` |
| `mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6` | preamplifier tail 1:11, four reference fingers of 1 um, L = 3 um, six rows | `mirror_ratio` |
| `mirror_nfet_w500_l500_f2_n4_o2_d2` | 1:4 with two outputs, fingers of 0.5 um, L = 0.5 um | `mirror_dual_ratio` |
| `mirror_pfet_w4000_l1000_f4_n1_o8_d2` | the column's bias: eight 1:1 outputs, fingers of 4 um, L = 1 um | `pmirror_ratio` |
| `mirror_pfet_w2000_l1000_f2_n2_o1_d2` | 1:2, fingers of 2 um, L = 1 um | `pmirror_single_ratio` |
| `res_array_w2850_l2300_u2_d1_ratio2` | the column's loads: A of two units of 2.85 um by 2.3 um in series (810 Ohm at tt), and B of two such strings in parallel, BACCAB | `load_ratio_match` |

The column's bias sink `mirror_nfet_w1000_l3000_f4_n1_o1_d2` (1:1, four fingers of 1 um, L = 3 um) is held to DRC, LVS and extraction with no bench of its own. The two `mos` cells and the edge sizes at the end of `kasp/cells.py` (the narrowest and widest resistor units, 1 um to 4 um MIMs, a 1:16 mirror of 0.15 um fingers and pfet mirrors with three and four outputs) pass DRC, LVS and extraction with no bench.

The worst figures of every row over the three corners are in doc/kasp.rst. The resistor arrays are extracted with wire resistance, so that the wiring counts in each load.

The specification's `pair_drain_match` row holds the preamplifier pair, and the project's own row `pair_row_drain_match` holds the one-row pair to the same 2 %. The `pair` and `pair_row` benches drive one drain at a time at 1 MHz with the other drain at AC ground, the gates at VDD - 0.15 V, the drains at VDD - 0.37 V and the tail current of the preamplifier scaled to the pair's width.

| cell | drain A (tt) | drain B (tt) | mismatch over tt, ss, ff |
|---|---|---|---|
| two-row pair | 57.54 fF | 57.53 fF | 0.019 to 0.021 % |
| one-row pair | 10.07 fF | 10.10 fF | 0.36 to 0.37 % |

These figures come from `signoff sim signoff/primitives.toml pair` and `pair_row` on the extracted netlists, the same runs that `signoff run` makes. The drain capacitance of the one-row pair at tt is compared in `tests/test_drain_cap.py` with a hand calculation from the extracted junction areas and perimeters, the model card's junction, overlap and fringe capacitances at 1.43 V of reverse bias, and the extracted wiring; the hand calculation gave 10.08 fF and 10.11 fF, and 57.60 fF and 57.59 fF for the two-row pair, within 0.2 % of the bench, and the test allows 10 %. The bench holds the tail node with 1 F, because a 1 uF hold let the drain's gds current move the node enough that gm fed back about 0.7 fF of false capacitance.

## Sizing

The preamplifier is sized by a characterise-then-solve script in the manner of the Differential Amplifier Script User Manual. `make size` sweeps the width of one nfet_01v8 at half the tail current in ngspice at every corner and supply, solves for the width, the load and the tail current in the fixed-power and the fixed-bandwidth modes, sweeps again at the solved current and solves once more, and checks each solution in ngspice as a resistor-loaded pair. The request's `mode` picks the answer: where that mode has no solution the run stops with its binding target and the other mode's result beside it, and where only the other mode has none its reason is kept in the answer. Every kept solution is drawn first, the tail mirror in the row count that gives the smallest block (`tail_rows`), and a size that the generators refuse stops the sizing with its reason. It writes `blocks/preamp/sizing.json`, `doc/sizing_report.rst` and the tables in `tests/cases/sizing/`, which say in their first lines that they are generated. The method, its equations and the solved design are in doc/sizing.rst.

| item | solved design (fixed power, 220 uA) |
|---|---|
| pair | 40 fingers of 1.875 um per device (W = 75 um), L = 0.5 um |
| loads | two res_high_po units of 1.41 um by 5.305 um in series, 3.0 kOhm at tt |
| tail | 220 uA, a 1:11 mirror of the 20 uA reference |
| binding target | gain at ss and 1.62 V |
| predicted at the worst case | gain 5.51 V/V (ss, 1.62 V), bandwidth 348.0 MHz (ss, 1.62 V), noise 8.65 nV/rtHz (ss, 1.62 V) |

The predicted figures come from `make size`, whose ngspice check of the same sizing agrees within 0.24 % in gain, 0.75 % in bandwidth and 0.25 % in noise at every case. The load model counts 0.9 fF of drain wiring a finger, taken from the extracted pair, because that wiring is as large as the devices' own drain capacitance. The gain target (5.4 V/V against the specification's 4) and the swing of 0.66 V come from the crossing study, where ss at 125 C with low resistors cuts the gain to 0.765 of its value at the ss corner.

## Preamplifier

The preamplifier is a resistor-loaded nfet pair with a mirrored tail, drawn only from the primitives. `kasp/schematics/preamp.py` and the layout generator `kasp/blocks/preamp.py` read the sizes from `blocks/preamp/sizing.json`, so a new sizing answer flows into both views. `make netlists` writes `build/netlist/preamp.spice` and `make gds` writes `build/gds/preamp.gds`.

| pin | function |
|---|---|
| INP, INN | bitline and reference bitline, at VDD - 0.15 V |
| OUTP, OUTN | to the latch; OUTP - OUTN follows INP - INN |
| IBIAS | 20 uA into the pin, sunk by the reference device of the tail mirror |
| VDD, VSS | 1.8 V nominal |

| instance | cell | use |
|---|---|---|
| `pair` | `cc_pair_w1875_l500_f40_d2_r2` | input pair, 40 fingers of 1.875 um per device, two rows; OUTN on the INP device |
| `loads` | `res_array_w1410_l5305_u2_d1` | two loads of two units each, from VDD to OUTN and OUTP |
| `bias` | `mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6` | 1:11 tail mirror, 220 uA from the 20 uA reference, six rows |
| `ring` | `guard_p_45120x53025` | the block's outer p+ ring on VSS; the layout sets its box |

### Layout

The block is 46.2 um by 54.1 um (2498.6 um2). The loads sit at the top, the pair in the middle and the tail mirror at the bottom, each in its own p+ ring and all on the pair's vertical centre line, with the outer ring around the three. Each inner ring is bridged to the outer ring in met1 on both sides.

| net | route |
|---|---|
| OUTN, OUTP | met4 from the pair's drain straps at its left and right ends, up the pair's sides and across to the A2 and B2 tracks of the loads; the two routes are mirror images about the centre line, of equal length, and the via on the A strap sits 1.4 um lower to take up the offset of the two tracks |
| INP, INN | met2 from the pair's gate straps out across the outer ring, on one line |
| VDD | one met4 riser on the centre line from both supply tracks of the loads up across the outer ring |
| tail | five met4 straps from the pair's lowest source bus down to the mirror's output bus, labelled `tail` |
| IBIAS | met3 from the reference bus of the mirror out across the left side of the outer ring |
| VSS | the outer ring's met1, labelled on its bottom side |

The pair's drain buses are kept as the primitive draws them. Every port and the `tail` net are labelled on metal in the top cell.

### Benches and figures

The benches are plain ngspice decks under `benches/`, each run by `signoff/preamp.toml` at every corner and at 1.62, 1.8 and 1.98 V. `preamp_drive.inc` feeds 20 uA into IBIAS from the supply, splits one differential source about VDD - 0.15 V and loads each output with 50 fF.

| bench | prints | how |
|---|---|---|
| `op` | `supply_ua`, `tail_ua`, `out_cm`, `tail_v`, `pair_margin_mv` (each input device), `tail_margin_mv` | .op; vds - vdsat is read on one finger of each device held at its match's bias, because the extracted netlist renumbers the devices |
| `ac` | `gain` three times (the differential gain, twice the gain at OUTP and twice at OUTN), `bw_mhz`, `outp_bw_mhz`, `outn_bw_mhz`, `pole_split_pct` | .ac from 100 kHz at 100 points a decade; a faulted load parts the three gains, and unequal output capacitance parts the two single-ended poles |
| `noise` | `vn_nv` | .noise of v(OUTP, OUTN) referred to the one differential source, at 10 MHz |
| `offset` | `offset_mv` | .dc of the differential input over +-20 mV in 2.5 mV steps, the null interpolated; one run a mismatch sample |
| `psrr` | `psrr_db`, `supply_diff`, `supply_gain_p`, `supply_gain_n` | .ac at 1 MHz, first from the input, then from VDD; 1e-10 of the wanted gain is added to the differential supply gain, so a balanced netlist never reads inf |

The block is extracted with "c": resistance extraction split it into about 18,000 resistors, one ac and one offset run at tt then took 272 s together, and at tt and 1.8 V it moved the bandwidth from 422.5 to 416.6 MHz and the gain from 5.644 to 5.680 V/V. The figures below come from `signoff run signoff/preamp.toml` on the extracted block, which ended SIGNOFF PASS in the clean-clone CI run of doc/budget.rst and gave the same values as a run made before the pending list was narrowed. The schematic's worst, from the run of the previous part, is beside them.

| row | limit | worst after extraction | where | schematic |
|---|---|---|---|---|
| gain | at least 4 V/V | 4.186 V/V (5.456 at the ss corner) | ss_passives_low, 1.62 V | 4.14 V/V (5.40) |
| bandwidth | at least 300 MHz | 348.2 MHz | ss, 1.62 V | 532.0 MHz |
| supply current | at most 250 uA | 240.4 uA | ff, 1.98 V | 241.6 uA (first tail) |
| noise | at most 10 nV/rtHz | 8.785 nV/rtHz (8.690 at ss) | ss_passives_low, 1.62 V | 8.82 (8.72) |
| offset, sigma of 40 samples | at most 4 mV | 1.153 mV | ss, 1.62 V | 1.167 mV |
| psrr (stretch) | at least 40 dB | 139.2 dB, without mismatch (the floor of the balanced netlist) | ss_passives_low, 1.8 V | 199.9 dB (floor) |
| area (stretch) | at most 2500 um2 | 2498.6 um2 | | |
| pair vds - vdsat (own) | at least 50 mV | 429.9 mV | ss, 1.62 V | 434 mV |
| tail vds - vdsat (own) | at least 50 mV | 286.5 mV | ss, 1.62 V | 335 mV (first tail) |
| supply current, mean + 3 sigma of 40 samples (own) | at most 250 uA | 246.9 uA | ff, 1.98 V | |
| systematic offset (own) | -0.25 to 0.25 mV | below 1e-9 mV | every corner | |
| output pole match (own) | at most 2 % | 0.210 % | ff, 1.98 V | |

The supply rejection of a part is set by mismatch, which the psrr figures leave out.

The systematic offset reads zero within the solver's precision, because "c" extraction gives both halves the same devices and no wiring resistance; the row holds the drawn devices, and with the wiring resistance ("rc") the same bench read -0.015 mV at tt and 1.8 V. The two single-ended poles differ by about 0.2 % at every corner.

`ss_passives_low` (ss, 125 C, resistors and capacitors low) is the project's fourth corner in `signoff/preamp.toml`, taken from the crossing study (doc/crossings.rst), where the first sizing missed the gain. Every row without its own corners holds there too. The crossings after extraction are in doc/crossings.rst.

The supply row is judged without mismatch, so the project's row `supply_current_mismatch` holds the mean plus 3 sigma of 40 samples at tt, ss and ff at 1.98 V (design review F6). The first tail mirror (four 0.5 um by 1 um reference fingers) gave a sigma of 8.4 uA at ff and 1.98 V on the schematic, mean plus 3 sigma 267.0 uA; the six-row mirror of 1 um by 3 um fingers gives 2.1 uA there after extraction.

### Planted faults

Each fault is a `[[fault]]` of `signoff/preamp.toml`, a patch in `tests/faults/` that sign-off plants in a copy of the project, and each was caught in the run above.

| fault | patch | caught by |
|---|---|---|
| `half_length_load` | the OUTP load at half its length, in the layout and in its schematic twin | `spec:gain` (twice the gain at OUTP falls to about 0.59 of nominal) |
| `tail_contact_open` | the diffusion contacts of the tail mirror's source stripes left out | `lvs` |
| `guard_ring_deleted` | the block's outer ring never placed | `make checks`, which prints `no tap loop around the whole block` |

Sign-off's LVS compares resistor lengths after merging series units, so a load halved in the layout alone fails LVS; the first fault halves it in both views so that only the gain row can catch it.

### Hand calculations

The hand calculations and second simulations in `tests/test_preamp_sim.py` (tt, 27 C, 1.8 V, on the schematic unless the row says extracted) gave the following. The figures come from the runs of `make test` in `build/test/preamp/`.

| figure | bench | hand or second simulation | test allows |
|---|---|---|---|
| gain | 5.632 V/V, three equal values | 5.656 V/V, gm (R parallel 1/gds) from the operating point | 5 % |
| bandwidth | 657.0 MHz | 647.1 MHz, 1 / (2 pi R_out C_out) with C_out = 50 fF + 40 (cdd + capbd + cgdo) = 86.0 fF | 10 % |
| noise | 7.033 nV/rtHz | 7.010 nV/rtHz, sqrt(2 (Sid + 4kT/R)) / gm from the sizing's characterisation at 40 fingers | 15 % |
| supply current | 239.2 uA | 240 uA, 20 uA x (1 + 11) | 3 % |
| pair vds - vdsat | 565.44 mV on the replica | 565.50 mV on the device's own vdsat | 1 mV |
| offset null, samples 1 and 2 | -1.80069 and -1.98014 mV | the same within 10 uV, by a .dc sweep in 10 uV steps of the same samples | 0.05 mV |
| supply sigma, 40 samples | 1.60 uA | 1.41 uA, 220 uA x gm/Id of the reference (5.06) x the Pelgrom threshold difference of reference and output (1.26 mV) | 35 % |
| split of the single-ended poles, 2 fF more on OUTP (or on OUTN) | 2.488 % (2.488 %); 1.5 fF reads 1.875 %, under the row | 2.30 %, dC / (C_out + dC / 2) with C_out = 86.0 fF | 15 % |
| offset sigma, 40 samples | 1.148 mV | 1.153 mV, Pelgrom from the kit's threshold (3.36 mV um) and res_high_po body and head mismatch | 35 % |
| twice the gain at OUTP, OUTP load at half length, extracted | 0.599 of nominal (3.381 against 5.644 V/V) | 0.604, (R' parallel 1/gds) / (R parallel 1/gds) with R' / R = 0.592 | 5 % |

With the halved load the differential gain reads 0.805 of nominal (4.545 V/V), still above the row, and twice the gain at OUTN 1.011, so only the single-ended values catch the fault, as design review R2 and C4 expect. The psrr bench then reads 63.7 dB, a finite figure, and its differential supply gain equals the difference of the two single-ended ones.

## ROM column

The column is a 16-word by 8-bit NOR ROM programmed by drain contacts, read through eight copies of the preamplifier. `make netlists` writes its schematic (`kasp/schematics/romcol.py`) to `build/netlist/romcol.spice`, and `make gds` writes its layout (`kasp/blocks/column.py`) to `build/gds/romcol.gds`. The column and its own cells, the cell array of each bit, the sense latch and the wordline driver, are signed off after extraction. The design constants that the schematic and the layout share are in `kasp/blocks/romcol.py`.

Each word is a row of 16 cells on its wordline, one for each bit on the data bitline and one on the bit's reference bitline. A cell is one nfet_01v8 of 1.2 um by 0.5 um with its gate on the row and its source on VSS. A drain contact to the bitline stores 0 and a missing contact stores 1. The cells of each bit form one `rom_array`, whose layout generator and twin both read the code, and the column's schematic places the eight twins (`array0` to `array7`). The device without a contact keeps its drain as a floating net of its own (`open<word>` inside the array), as the layout extracts it. Every reference cell is contacted, and the reference load is half the data load, so the reference settles halfway between a 0 and a 1. Both loads of a bit come from one `res_array_w2850_l2300_u2_d1_ratio2`: A is two units of 2.85 um by 2.3 um in series (810 Ohm at tt), and B is two such strings in parallel, in the order BACCAB (B and C the two strings) with one centroid.

Each bit has a `preamp` with INP on the bitline and INN on the reference, and a sense latch. The sense latch is a StrongARM latch clocked by SAE, an SR latch of two NAND gates that holds the decision while SAE is low, and two inverters that drive Q. IBIAS (20 uA into the pin) is sunk by the reference of `mirror_nfet_w1000_l3000_f4_n1_o1_d2`, whose output draws the current through the diode of `mirror_pfet_w4000_l1000_f4_n1_o8_d2`. Its eight outputs source 20 uA into the IBIAS pin of each preamplifier. Each WL pin drives its row through `wl_driver`, two inverters. The latches and the drivers are built from the `mos` twins, at the sizes of `kasp/blocks/romcol.py` that their layouts also take.

The code is `blocks/romcol/code.hex`, one word of two hex digits on each line: 0x00, 0xFF, 0x55, 0xAA, the walking ones 0x01 to 0x80, then 0xFE, 0xFD, 0xFB and 0xF7. `kasp.romcode` reads it for both views of every array, and refuses a file that is not exactly 16 words of 8 bits.

| pin | function |
|---|---|
| WL0 to WL15 | wordlines, one-hot, active high |
| SAE | sense enable; Q takes the selected word's bits on its rising edge and holds them until the next |
| Q0 to Q7 | data out |
| IBIAS | 20 uA into the pin |
| VDD, VSS | 1.8 V nominal |

A stored 0 pulls its bitline to VDD less the cell current times 810 Ohm at tt, and a stored 1 leaves it at VDD. The swing is 0.139 V at ss, 125 C and 1.62 V, and it grows to 0.280 V at ff and 1.98 V, where the cell is strongest. The product of cell current and load keeps the swing within 0.15 V at ss and 1.62 V, where the preamplifier's INP device would otherwise leave saturation (design review F1). Within that product, the wide cell on a low load halves the bitline's time constant against the first design (0.6 um on 1.6 kOhm).

SAE must rise at least 0.725 ns after WL on the extracted column at ss and 1.62 V, and 0.800 ns in the worst of 8 mismatch samples there, against 0.500 ns on the schematic. The read bench raises SAE 0.98 ns after WL at every corner, the extracted setup and a margin of 0.25 ns, of which the samples take 0.075 ns. The setup, WL hold, SAE widths and SAE to Q at every corner and supply on the extracted column beside the schematic's, the hand estimate of the setup, the read time beside OpenRAM's ROM, the designs tried and the column built from another code are in doc/romcol.rst.

Reads are valid only once the bias has settled after power-up or after IBIAS is applied, because the 20 uA reference has to charge the gates of the bias mirrors and of the eight tails. A read soon after either can return a wrong word, and the wake-up time is not characterised.

### Cell array

`rom_array` draws one bit's 16 data and 16 reference cells in two columns at a row pitch of 4.0 um, the data drain contacted where the word stores 0, inside one p+ ring (doc/kasp.rst). Each word's gate is poly across both columns, contacted at the centre line up to a met3 row line that runs from edge to edge, and the data bitline and the reference are mirror images in met2. `make gds netlists` builds `rom_array_b0` to `rom_array_b7` (385.7 um2 each) and one array of a second code at the least pitch of 1.34 um, and `signoff run signoff/romcol.toml` holds all nine to DRC, LVS with device sizes and extraction. The planted fault `flipped_bit_contact` flips the drain contact of word 0 on bit 0 in the layout alone (left out where the code stores 0, drawn where it stores 1), and LVS catches it. `tests/test_rom_array.py` reads every built array back and counts the drains that reach the bitline, for the product's code and for the second code, and compares the extracted row and reference capacitance with a hand calculation (row 0: 11.64 fF against 12.22 fF, reference: 24.73 fF against 24.73 fF, at tt).

| port | layer | function |
|---|---|---|
| R0 to R15 | met3, edge to edge | row lines |
| BL, REF | met2, bottom to top edge, pins at the bottom | data and reference bitlines |
| VSS | met1 ring | sources and body |

### Sense latch and wordline driver

`sense_latch` draws the StrongARM latch, the SR latch and the two output inverters, the nfets in a p+ ring above the pfets in an n-well inside an n+ ring (doc/kasp.rst). The StrongARM's devices are mirror images about its centre line, and its outputs and inner nodes carry equal metal on every layer. The SR latch and the inverters stand to its right. The cell is 36.96 um by 14.09 um (520.6 um2), within the preamplifier's 46.19 um, with INP and INN on met4 at the top edge, Q on met4 at the bottom edge and SAE on one met3 line from the left edge to the right edge.

`wl_driver` draws its two inverters in one row pitch, 17.62 um wide, with IN on met3 at the left edge and OUT on met3 at the right edge at the height of the array's row line. The rings' top and bottom sides lie on the pitch's edges, so the 16 drivers stack in one column beside the first slice and share them.

The cell array's rows follow the driver: one driver a row at a pitch of 4.0 um, which the driver fits with its fingers along the row (a smaller pitch for the driver was not tried). Two driver columns sharing rows at 2.0 um would shorten each bitline from 63.5 um to about 32 um, but the outer column's OUT would have to cross the inner column's drivers on a higher metal. KASP architecture (section "Column layout") has the rows follow the drivers and expects the column's area row of 20,000 um2 to stay out of reach with eight preamplifiers of about 2500 um2, so the pitch keeps each OUT level with its own row line and every wire on its own metal.

| bench | prints | how |
|---|---|---|
| `latch` | `right_decisions` of 2, `sae_to_q_ns` of each right decision | .tran of the extracted latch with INP and INN at the preamplifier's output common mode at that corner and supply (`latch_inputs.inc`, generated by `python -m kasp.latch_inputs` from the extracted preamplifier's `op` bench) and apart by -200 mV, then +20 mV, then -20 mV, one SAE cycle of `read_drive.inc` each; Q read before the next SAE; 10 fF on Q |
| `latch_offset` | `offset_mv` through `kasp.flip` | in one run, `alterparam` and `reset`: the difference at -100 mV and +100 mV, then 12 halvings of the bracket, one SAE edge a trial with SAE held high 2 ns; `kasp.flip` checks that the ends decide apart and that every trial is the middle of its bracket, and fails on a run cut short, an undecided Q or a garbled line |
| `driver` | `delay_ns` of each edge, and the far end of the row | .tran of the extracted driver with a 100 ps edge on IN and one row of the column on OUT (`driver_row.inc`): row 0 of the eight extracted arrays with every bitline at VDD - 0.1 V, joined by one pi section of met3 strap a slice (6.579 Ohm and 3.4528 fF, `estimate.row_strap` of the preamplifier's width, the array's width and the 0.33 um row line) |

The figures below come from `signoff run signoff/romcol.toml` on 2026-12-25, and the schematic's from `signoff sim signoff/romcol.toml latch driver latch_offset --schematic` on the same tree.

| row | limit | worst after extraction | where | worst on the schematic |
|---|---|---|---|---|
| `latch_truth` | 2 of 2 | 2 | every corner and supply | 2 |
| `latch_sae_to_q` | at most 0.6 ns | 0.520 ns (0.358 ns at tt and 1.8 V) | ss, 1.62 V, the -20 mV decision | 0.374 ns, ss, 1.62 V |
| `latch_offset` | sigma at most 20 mV | 11.88 mV (mean -2.60 mV) | tt, 40 samples | 9.93 mV |
| `driver_delay` | at most 0.25 ns | 0.184 ns (0.143 ns at tt and 1.8 V) | ss, 1.62 V, OUT falling | 0.166 ns, ss, 1.62 V |

The offset referred back through the preamplifier's gain of about 4 at ss and 1.62 V is near 3 mV, far inside the 70 mV half swing of a bitline there. Without mismatch the extracted latch flips at +0.12 mV and the schematic at +0.07 mV; how the drawing was brought there is in doc/romcol.rst.

`tests/test_latch_sim.py` compares the figures with hand calculations at tt, on the extracted netlists, from the runs of `make test` in `build/test/latch/`.

| figure | bench | hand | test allows |
|---|---|---|---|
| offset sigma, 40 samples | 11.88 mV | 11.44 mV: the kit's threshold mismatch of the input pair (7.93 mV between the two) and of the cross-coupled nfets (9.99 mV), the latter divided by the pair's gm / Id (1.603 /V, `tests/cases/latch_bias.sp`) times their threshold (0.755 V), in quadrature | 35 % |
| driver, IN rising | 0.121 ns | 0.115 ns | 25 % |
| driver, IN falling | 0.143 ns | 0.125 ns | 25 % |

The driver's hand delay is the method of the schematic's driver term: two stages, each a half swing of its node at the mean current of its switching device between VDD and VDD / 2 across it, plus a quarter of its input edge (`tests/cases/driver_hand.sp`: the inner node 33.5 fF and 37.5 fF, OUT 89.8 fF and 133.2 fF with IN low and high).

### Column layout

`romcol` (`kasp/blocks/column.py`) places the signed-off cells as eight bit slices side by side and routes them. A slice is 50.19 um wide, the preamplifier's 46.19 um and a channel of 4 um to the next slice, and holds from the top down:

| part | cell | placed |
|---|---|---|
| loads | `res_array_w2850_l2300_u2_d1_ratio2` | mirrored top to bottom, so that its A and B tracks face the array |
| cells | `rom_array_b<bit>` | as drawn, on the slice's centre line |
| sense | `preamp` | as signed off, its input pair on the slice's centre line |
| latch | `sense_latch` | mirrored left to right, so that its INN faces the preamplifier's OUTN |

The 16 wordline drivers stand at the left end in one column beside the arrays, each OUT level with its row line. Below them stand the bias sink and the eight-output pfet mirror, both turned upright. One p+ ring surrounds the whole column. The column is 431.44 um by 167.71 um (72,357 um2), so the stretch row's 20,000 um2 is missed, as KASP architecture (section "Column layout") expects of eight preamplifiers of about 2,500 um2 and their slices.

| net | route |
|---|---|
| row lines | met3 from each driver's OUT across the eight arrays, joining their row lines |
| bitline and reference | mirror images about the slice's centre line: met2 down from the array, out under it to the channels either side of the preamplifier and down to INP and INN; met4 up from the array onto the loads' A2 and B2 tracks, both risers of the same length |
| OUTN and OUTP | met4 down from the preamplifier's drain straps, across and down into the latch's INN and INP, as mirror images; OUTN's crossing runs on past its corner by the 1.4 um that its strap starts below OUTP's, so that both carry the same met4 |
| bias | the sink's output over the pfet mirror in met4 to its diode; each output down its own met3 track to a bus of eight between the preamplifiers and the latches, along it to its slice, then up the slice's left channel in met2 to IBIAS |
| SAE | one met3 line from the left edge through every latch |
| VDD | a met4 bus along the top, a met4 riser down each slice's centre line to the loads' heads and the preamplifier, a met4 spine at the left end to the drivers' and the pfet mirror's n+ rings, and a met1 and met3 bus under the latches |
| VSS | a met4 bus over the outer ring's bottom side, joined to it every 8 um, with a met4 riser a slice up between the slice's OUTP and the next latch's Q to the preamplifier's ring; met1 from every p+ ring to the next up its slice and to the outer ring, and between neighbouring preamplifiers |
| Q | met4 down from each latch over the latches' VDD bus, then met3 under the ground bus to the bottom edge |

| port | layer | place |
|---|---|---|
| WL0 to WL15 | met3 | left edge, at each driver's input |
| SAE | met3 | left edge |
| IBIAS | met4 | left edge |
| Q0 to Q7 | met3 | bottom edge, in bit order from the left |
| VDD | met4 | the bus along the top |
| VSS | met4 | the bus along the bottom |

The placed cells keep no labels of their own, because Magic joins nets that share a label's name, so every net of the column is named by its ports alone. A new code changes the diffusion contacts of the arrays and nothing else, in both views. `tests/test_romcol_layout.py` holds the ports, the order of each slice, the mirror images of the bitline and the reference, the equal met4 of OUTN and OUTP and a second code against the layout, `tests/test_rom_array.py` holds a second code against the column's schematic, and `make checks` runs the ring check on the column. Outside CI, `blocks/romcol/other_code.sh tests/cases/code_second.hex` built the column from the second code in a copy of the project on 2026-12-26; the copy passed DRC and LVS and read all 16 words of that code on its merged extracted netlist at tt, ss and ff at 1.8 V (doc/romcol.rst, section "Another code").

`signoff run signoff/romcol.toml` holds the column to DRC and to LVS of the whole flattened layout with device sizes, with no cell of its own left as a black box. The column is simulated on Magic's netlist with the like fingers of each device merged (`python -m kasp.merge`, design review F7). `make merged` runs `signoff extract -D merged= signoff/romcol.toml romcol`, which leaves the configuration's own netlist out so that Magic's is written, and merges its 2228 MOSFET fingers into 557 instances in `build/merged/romcol.spice`, keeping its 112 resistors and 1829 capacitors. Sign-off takes that file as the column's extracted netlist and holds it to the schematic and to at least half of Magic's capacitance. One read at tt and 1.8 V takes 33.8 s for the whole `signoff sim` call pinned to 2 cores, 21.7 s of it in ngspice, against 168.1 s (156.2 s in ngspice) on Magic's netlist as written, which reads the same 1.2753 ns. The merged preamplifier gives the gain, bandwidth and supply current of Magic's netlist to the printed digits, and its operating point takes 0.15 s against 0.39 s (doc/budget.rst).

### Benches and figures

The benches are run by `signoff/romcol.toml` at tt, ss and ff and at 1.62, 1.8 and 1.98 V. `column_drive.inc` feeds 20 uA into IBIAS from the supply and loads each Q with 10 fF.

| bench | prints | how |
|---|---|---|
| `dc` | `tail_ua`, `tail_margin_mv` and `pair_margin_mv` (both input devices) of each preamplifier, with the bitline and reference levels | .op with each word of `dc_words` selected in turn, so that every bit is seen storing 0 and storing 1 (words 0 and 1, 0x00 and 0xFF, of the product's code); vds - vdsat is read on copies of the tail and input devices held at the node voltages of their match (`column_probe.inc`) |
| `read` | `read_time_ns`, `sae_to_q_ns`, `words_correct`, and for one bit reading 0 after 1 `driver_ns` (WL to the middle of the row), `cross_ns` (to the bitline crossing its reference), `preamp_ns` (to the preamplifier's outputs crossing) and both nodes before and after | .tran of word 15 and then words 0 to 15, one 1.98 ns cycle each, every wordline falling as the next rises; SAE rises 0.98 ns after each WL (`read_drive.inc`); `kasp.readout` reads the waveforms and compares Q with the code at the end of each cycle |

Both benches take their words from `benches/code_words.inc`, which `python -m kasp.bench_words` writes from the code through `kasp.romcode` (`make netlists` runs it, and a test holds the committed file to the code). For each bit the `dc` bench selects a word that stores 0 there and a word that stores 1, taking 0x00 and 0xFF where the code holds them and otherwise the word that shows the most states not yet seen. The `read` bench measures its terms on the 0 read after a 1 that follows the word with the most ones, the earliest in the read and the lowest bit on a tie. For the product's code that is bit 1 reading word 2 (0x55) after word 1 (0xFF), the read that the hand calculations below model. A bit that the code never stores as 1, or never as 0, can be judged in one state only, and both benches print which bits they judged so.

`read_time_ns` runs from 50 % of WL to 50 % of the last Q bit that changes in the cycle, worst over the 16 words, and `sae_to_q_ns` from 50 % of SAE rising to that edge. A Q edge before SAE rises in its cycle fails the readout. A word counts as correct only when all eight Q bits sit beyond 10 % or 90 % of VDD and equal the code at the end of its cycle, and the readout fails on a Q that never settles, on wordlines that are not one-hot and on a missing or garbled waveform file.

The figures below come from `signoff run signoff/romcol.toml` on the extracted column on 2026-12-25, which ended SIGNOFF PASS, and the schematic's from `signoff sim signoff/romcol.toml read dc --schematic` on the same tree (the read at 0.98 ns; the dc bench does not depend on the delay). The same run on 2026-12-26, with the `dc` bench selecting words 0 and 1 from `code_words.inc` in place of words 0, 1 and 2, ended SIGNOFF PASS with every figure of the table unchanged to its printed digits, and its `read` bench gave SAE to Q of 0.214 ns (ff, 1.98 V) to 0.447 ns (ss, 1.62 V).

| row | limit | worst after extraction | where | worst on the schematic |
|---|---|---|---|---|
| read time | at most 10 ns | 1.427 ns (1.275 ns at tt and 1.8 V), with SAE 0.98 ns after WL | ss, 1.62 V | 1.306 ns, ss, 1.62 V |
| words correct | 16 | 16 | every corner and supply | 16 |
| words correct, 8 mismatch samples | 16 in every sample | 16 | tt, 1.8 V | 16 |
| tail current (own) | 198 to 242 uA | 207.8 uA (highest 219.9 uA) | ff, 1.62 V | 209.8 uA at tt, 1.62 V (highest 220.8 uA) |
| pair vds - vdsat (own) | at least 50 mV | 87.3 mV | ss, 1.98 V | 91.3 mV, ss, 1.98 V |
| tail vds - vdsat (own) | at least 50 mV | 337.7 mV | ss, 1.62 V | 338.5 mV, ss, 1.62 V |
| area (stretch) | at most 20,000 um2 | 72,357 um2, missed | the column's outline | |

The read time is the SAE delay and the latch, whose own bench gives 0.23 to 0.52 ns after extraction. After extraction the bitline of a 0 read after a 1 crosses its reference 0.153 to 0.220 ns after the middle of the row's edge, 0.185 ns at tt and 1.8 V (0.119 to 0.176 ns and 0.146 ns on the schematic). How the extracted column's setup was searched and why it is longer than the schematic's is in doc/romcol.rst. The crossing study ran on the extracted column at every crossing and supply with 8 mismatch samples each, where every word read correctly, the worst read time was 1.422 ns and the least pair margin 93.6 mV (doc/crossings.rst).

### Hand calculations

`tests/test_romcol_sim.py` runs `tests/cases/romcol_hand.sp` and the read bench at tt and 1.8 V (and the hand deck at ss and 1.62 V) on the schematic. The figures come from the runs of `make test` in `build/test/romcol/`.

| figure | bench | hand or second simulation | test allows |
|---|---|---|---|
| tail current, bit 0 with 0x00 selected | 215.0 uA | 215.7 uA, 11 x the 19.61 uA that the pfet output sources | 2 % |
| bitline of a 0, bit 0 | 1.5922 V | 1.5922 V, 1.8 V - 256.4 uA x 810.4 Ohm (two units from the kit's res_high_po model) | 3 mV |
| reference, bit 0 | 1.6956 V | 1.6956 V, 1.8 V - 257.6 uA x 405.2 Ohm | 3 mV |
| swing at ss and 1.62 V | 0.139 V | design review F1 | at most 0.15 V |
| wordline driver | 0.099 ns | 0.095 ns, two stages of constant current (doc/romcol.rst) | 25 % |
| crossing of a 0 after a 1 | 0.146 ns | 0.149 ns, two nodes (74.1 fF and 79.6 fF to ground, 124.1 fF between them, with the pair balanced) with the cell current stepped on at the middle of the row's edge | 10 % |
| preamplifier, crossing to outputs crossing | 0.168 ns | 0.153 ns, the output pole and the input pair's Cgs / gm | 25 % |
| least setup | 0.400 ns (`blocks/romcol/timing_schematic.json`) | 0.391 ns, the sum of the three above | 20 % |
| read time | 1.204 ns | the 0.98 ns from WL to SAE and the sense latch's 0.2 to 0.45 ns in its own bench | 1.08 to 1.58 ns |

The coupling between the bitline and its reference follows the state of the preamplifier's pair. The admittance of the two nodes, measured in the column at 100 MHz, gives 58.3 fF with 0xFF selected, 132.0 fF with 0x55 selected and 124.1 fF with no word selected, where both nodes sit at VDD and the pair is balanced (design review F2). The nodes cross as the pair passes balance, so the two-node model takes that state. With 0xFF it gives 0.095 ns, with 0x55 0.157 ns and with the mean of the two 0.126 ns. The mean was the model of the first design (0.254 ns against 0.270 ns). With the doubled cell it falls 13 % short, outside the 10 % that its test allows, so the test stays in and the case is listed in `signoff/pending` as `kasp:miss:romcol_crossing_mean_states`.

The planted fault `tests/faults/starved_tails.patch` puts the diode of the pfet bias mirror on VDD in a copy of the project, so that no preamplifier gets its bias, as in design review R1. `test_starved_tails_fall_below_the_tail_current_row` runs the `dc` bench on that copy at tt and 1.8 V, where every tail reads 0.14 nA, so the `tail_current` row fails before any read is simulated.

`tests/test_latch.py` holds the truth of the StrongARM latch, the SR latch, the sense latch and the wordline driver at tt and 1.8 V, ss and 1.62 V and ff and 1.98 V, with the decks and configuration in `tests/cases/latch_*`.

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project needs and does not provide. Only a run whose last line is SIGNOFF PASS is signed off. `signoff/primitives.toml` includes the locked `signoff/primitives.limits.toml`, and `signoff/preamp.toml` the locked `signoff/preamp.limits.toml`. `signoff/romcol.toml` includes the locked `signoff/romcol.limits.toml`, signs off the column on its merged extracted netlist, and also signs off the cell arrays, the sense latch and the wordline driver after extraction, with rows of their own. `make signoff` writes the merged netlist (`make merged`) and runs the three, the primitives first. `signoff/pending` lists every row, cell and fault that is not met or not built yet, and a run whose failures are all on that list ends with SIGNOFF OPEN.

`make checks` reads every res_high_po body of the primitives from the GDS and fails on any width or length more than 1 % from the schematic's (`kasp.checks.bodies`). The same target runs the guard-ring check on every cell that has a ring. In a block it wants every transistor gate and resistor body inside a closed, contacted tap loop that holds no device of another primitive, and one more such loop around the whole block (`kasp.checks.ring`). In a cell with nfets and pfets, such as the sense latch and the wordline driver, it wants every nfet gate inside a p+ loop and every pfet gate inside an n+ loop and an n-well. `.ci/run` runs it before sign-off.

## Tools

| tool | use |
|---|---|
| `signoff` | DRC (KLayout and Magic), LVS (netgen), extraction (Magic) and the specification's benches |
| ngspice 45, Magic, netgen, KLayout | run by `signoff` |
| sky130A under `$PDK_ROOT` | device models, DRC decks and Magic tech file |
| Python 3.11 or 3.12 | `.venv` with klayout, numpy, scipy, matplotlib and pytest; `.venv-hdl21` with hdl21 7.0.0, sky130-hdl21 7.0.0 and klayout |

All packages that the request names are served. Note that the generic `Nmos` of hdl21 maps to nfet_20v0 under sky130-hdl21, so the schematic generators use the kit's `NMOS_1p8V_STD` and `PMOS_1p8V_STD` directly.

## Use

On a fresh machine:

    make
    make test

`make` creates both venvs with the first `python3` on the PATH, which must be 3.11 or 3.12 for hdl21 7.0.0 (name another with `make PYTHON=python3.12`), sizes the preamplifier (`make size`), writes every netlist to `build/netlist/` and every layout to `build/gds/`, runs the layout checks and runs sign-off. `make test` runs the pytest suite. `.ci/run` runs the tests, the builds, the layout checks and sign-off on a clean clone and prints `signoff/pending`. It does not size again, because the tests solve the committed tables again and hold the answer to `sizing.json`, and a short characterisation to the tables.

| path | contents |
|---|---|
| `kasp/tech.py`, `kasp/draw.py` | layers and design rules of the kit; rectangles, cuts, vias and pins |
| `kasp/primitives/` | layout generators |
| `kasp/blocks/` | block layouts placed from signed-off cells (`preamp.py`, and the ROM column in `column.py`), the ROM cell array (`rom_array.py`), the sense latch (`latch.py`) and the wordline driver (`driver.py`) with the devices and tracks they share (`logic.py`), and the ROM column's design constants and sizes (`romcol.py`) |
| `kasp/place.py` | a cell placed in a block with its pins in block coordinates, and the via and track helpers that the blocks share |
| `kasp/schematics/` | Hdl21 generators, run in `.venv-hdl21` |
| `kasp/cells.py` | the cells that are built and signed off |
| `kasp/checks/` | the project's layout checks: the guard ring and the resistor bodies, run on every cell by `make checks` |
| `kasp/estimate.py` | hand calculations of a drain or a gate capacitance, a load resistance at any corner, a MIM capacitance, the Pelgrom offset of a resistor-loaded pair and of the StrongARM latch, the two-node crossing of a bitline and its reference, and a metal line's resistance and capacitance from Magic's tech file (the row strap) |
| `kasp/romcode.py`, `kasp/readout.py` | the reader of the column's code, and the readout that compares the read bench's Q with it |
| `kasp/bench_words.py` | writes `benches/code_words.inc`, the words that the column's `dc` and `read` benches select, from the code (`python -m kasp.bench_words`, run by `make netlists`) |
| `kasp/flip.py` | reads the trials of the latch's offset search back from its log and prints where the decision flips (the `latch_offset` bench's post script) |
| `kasp/latch_inputs.py` | writes `benches/latch_inputs.inc`, the preamplifier's extracted output common mode at every corner and supply (`python -m kasp.latch_inputs`) |
| `kasp/timing.py` | the column's sense-enable searches on the merged extracted column and, at the same delay, on the schematic (`python -m kasp.timing`, `--schematic`, outside CI) |
| `kasp/runs.py` | runs benches with `signoff sim` and reads every value that a run printed, for the tests, and finds the file that a post script reads |
| `kasp/merge.py` | merges the like fingers of an extracted netlist (`python -m kasp.merge IN OUT`) |
| `kasp/sizing/` | the preamplifier's sizing: `characterise.py` (ngspice width sweeps), `solve.py` (fixed power and fixed bandwidth), `check.py` (ngspice .ac and .noise of a solution), `design.py` (reads the answer for the schematic), `drawn.py` (the tail's row count, from the drawn block and column) |
| `blocks/preamp/` | `sizing.toml`, the sizing request, `sizing.json`, its answer (generated by `make size`), and `crossings.toml`, the configuration of the crossing study |
| `benches/` | ngspice benches of the specification's rows |
| `tests/faults/` | planted faults, each a patch that sign-off or a test applies to a copy |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | library manual, sizing method and its generated report, the column's timing (`romcol.rst`) and its generated table (`timing_report.rst`), crossing runs, design review and CI budget |
| `tests/cases/sizing/` | the characterisation tables that `make size` wrote, from which the tests solve again |
| `tests/cases/sizing_request_*` | three more requests and their tables, written by `python -m kasp.sizing REQUEST --tables FOLDER` |
| `tests/cases/preamp_*` | the configuration and decks of the preamplifier's hand-calculation tests |
| `blocks/romcol/code.hex` | the column's code, word 0 first |
| `tests/cases/code_second.hex`, `code_bit3_zero.hex` | a second code, built for the tests and for the array signed off at the least pitch, and the product's code with bit 3 never storing 1, for the benches' words |
| `blocks/romcol/timing.toml`, `timing.json`, `timing_schematic.json`, `crossings.toml` | the configuration of the sense-enable searches and their answers on the extracted column and on the schematic (generated by `python -m kasp.timing` and `python -m kasp.timing --schematic`), and the configuration of the column's crossing runs |
| `blocks/romcol/other_code.sh` | builds the column from another code in a copy of the project, holds it to DRC and LVS and reads every word after extraction at tt, ss and ff (outside CI) |
| `tests/cases/romcol_*`, `tests/cases/latch_*`, `tests/cases/driver_hand.sp`, `tests/cases/flip_sample.txt` | the configurations and decks of the column's hand-calculation tests, of the latch and driver truth tests and of their hand calculations after extraction; the ngspice output of one offset search (its trial lines and the lines around them) and of one op run of the preamplifier, read back by the tests |
