# KASP

KASP is a Python library of SKY130 analog layout primitives. Each primitive is a generator that draws its own shapes with klayout.db and returns a cell, and each has an Hdl21 generator that writes the matching schematic with the same ports. The library is proved by blocks built only from its primitives: a resistor-loaded sense preamplifier, sized by a characterise-then-solve script, and a 16-word by 8-bit contact-programmed NOR ROM column read through it. Every cell is checked in DRC and LVS, extracted, and simulated again at every corner of the specification.

All five primitives of the request are drawn and signed off in several sizes: the common-centroid nfet_01v8 pair with dummies (`cc_pair`), the matched res_high_po load array (`res_array`), the cap_mim_m3_1 array (`cap_array`), the current mirror in both device types (`mirror`) and the p+ and n+ guard rings (`guard`), with the multi-finger transistor (`mos`) beneath them. Both blocks follow. The library manual, doc/kasp.rst, gives each primitive's parameters, ports and matching features, and the figures of every signed-off size.

## Primitives

| primitive | parameters | ports | matching features |
|---|---|---|---|
| `mos` | `finger_width`, `length` (um), `fingers` (even), `device` (`nfet_01v8` or `pfet_01v8`) | D G S VSS (VDD for the pfet) | shared diffusion, contacts on every source and drain, gate contacts on both poly ends, p+ ring (n+ ring in an n-well for the pfet) |
| `cc_pair` | `finger_width`, `length` (um), `fingers` per device (a multiple of 4), `dummies` per end, `rows` (1 or 2) | DA DB GA GB S VSS | two-finger units sharing a drain, ABBA in one row or ABBA over BAAB in two rows, so both centroids coincide exactly; rows end on source stripes; end dummies with gate on VSS and diffusion on S; every met3 bus spans the whole row |
| `mirror` | `device`, `finger_width`, `length` (um), `fingers` of the reference (even), `ratio` (1 to 16), `outputs`, `dummies` per end | IN, OUT or OUT1 to OUTn, VSS (VDD for the pfet) | two-finger units of the reference and every output in a mirrored order, so all centroids coincide; diode-connected reference; dummies at both ends on the rail |
| `res_array` | `width` (a kit width), `length` (um), `units` per resistor (even), `dummies` per end | A1 A2 B1 B2 VSS | equal units in series, ABAB then BABA, so both centroids coincide; equal slot-contact heads; dummies tied to the p+ ring |
| `cap_array` | `size` (um), `units` per capacitor, `rows` | CA CB BOT | columns of units in ABAB then BABA order on one bottom plate; equal met4 straps and buses; a ring of dummy units tied to the bottom plate |
| `guard` | `inner_width`, `inner_height` (um), `kind` (`p` or `n`) | VSS (p) or VDD (n) | continuous tap ring in li1 and met1, contacted along its whole length; the n+ ring sits in an n-well |

Gate A leaves each row on the top side and gate B on the bottom side, with drain A and drain B on met3 buses on their own sides. In two rows the second row is the mirror image of the first with A and B exchanged, joined by straps at the two ends, so the drain wiring of A and B is the same.

The ring alone has no device, so LVS cannot judge it as a cell of its own, and it is signed off inside every cell that it surrounds. The MIM array has no ring, because its devices lie in met3 and met4.

Every generator refuses a parameter set that it cannot draw exactly with a message that names the parameter, and stops on a kit other than sky130A. Design-rule values come from the kit's KLayout deck and Magic tech file, read by `kasp/tech.py`.

## Signed-off cells

Every cell in `kasp/cells.py` is signed off in `signoff/primitives.toml`. The cells that a row of the specification or of the project holds are these:

| cell | size | row |
|---|---|---|
| `cc_pair_w1875_l500_f32_d2_r2` | preamplifier input pair: 32 fingers of 1.875 um per device (W = 60 um), L = 0.5 um, two rows | `pair_drain_match` |
| `cc_pair_w1000_l500_f8_d2_r1` | 8 fingers of 1 um per device, L = 0.5 um, one row | `pair_row_drain_match` |
| `res_array_w1410_l6800_u2_d1` | preamplifier loads: two units of 1.41 um by 6.8 um each (3.7 kOhm at tt) | `load_match` |
| `res_array_w690_l4000_u4_d2` | four units of 0.69 um by 4 um each (9.7 kOhm at tt) | `load_narrow_match` |
| `cap_array_s5000_u4_r2` | four 5 um units each, two rows (234 fF at tt) | `cap_match` |
| `cap_array_s3000_u2_r1` | two 3 um units each, one row (48 fF at tt) | `cap_row_match` |
| `mirror_nfet_w1000_l1000_f2_n10_o1_d2` | preamplifier tail 1:10, fingers of 1 um, L = 1 um | `mirror_ratio` |
| `mirror_nfet_w500_l500_f2_n4_o2_d2` | 1:4 with two outputs, fingers of 0.5 um, L = 0.5 um | `mirror_dual_ratio` |
| `mirror_pfet_w4000_l1000_f4_n1_o8_d2` | the column's bias: eight 1:1 outputs, fingers of 4 um, L = 1 um | `pmirror_ratio` |
| `mirror_pfet_w2000_l1000_f2_n2_o1_d2` | 1:2, fingers of 2 um, L = 1 um | `pmirror_single_ratio` |

The two `mos` cells and the edge sizes at the end of `kasp/cells.py` (the narrowest and widest resistor units, 1 um to 4 um MIMs, a 1:16 mirror of 0.15 um fingers and pfet mirrors with three and four outputs) pass DRC, LVS and extraction with no bench.

The worst figures of every row over the three corners are in doc/kasp.rst. The resistor arrays are extracted with wire resistance, so that the wiring counts in each load.

The specification's `pair_drain_match` row holds the preamplifier pair, and the project's own row `pair_row_drain_match` holds the one-row pair to the same 2 %. The `pair` and `pair_row` benches drive one drain at a time at 1 MHz with the other drain at AC ground, the gates at VDD - 0.15 V, the drains at VDD - 0.37 V and the tail current of the preamplifier scaled to the pair's width.

| cell | drain A (tt) | drain B (tt) | mismatch over tt, ss, ff |
|---|---|---|---|
| two-row pair | 57.54 fF | 57.53 fF | 0.019 to 0.021 % |
| one-row pair | 10.07 fF | 10.10 fF | 0.36 to 0.37 % |

These figures come from `signoff sim signoff/primitives.toml pair` and `pair_row` on the extracted netlists, the same runs that `signoff run` makes. The drain capacitance of the one-row pair at tt is compared in `tests/test_drain_cap.py` with a hand calculation from the extracted junction areas and perimeters, the model card's junction, overlap and fringe capacitances at 1.43 V of reverse bias, and the extracted wiring; the hand calculation gave 10.08 fF and 10.11 fF, and 57.60 fF and 57.59 fF for the two-row pair, within 0.2 % of the bench, and the test allows 10 %. The bench holds the tail node with 1 F, because a 1 uF hold let the drain's gds current move the node enough that gm fed back about 0.7 fF of false capacitance.

## Sizing

The preamplifier is sized by a characterise-then-solve script in the manner of the Differential Amplifier Script User Manual. `make size` sweeps the width of one nfet_01v8 at half the tail current in ngspice at every corner and supply, solves for the width, the load and the tail current in the fixed-power and the fixed-bandwidth modes, sweeps again at the solved current and solves once more, and checks each solution in ngspice as a resistor-loaded pair. It writes `blocks/preamp/sizing.json`, `doc/sizing_report.rst` and the tables in `tests/cases/sizing/`, which say in their first lines that they are generated. The method, its equations and the solved design are in doc/sizing.rst.

| item | solved design (fixed power, 200 uA) |
|---|---|
| pair | 40 fingers of 1.875 um per device (W = 75 um), L = 0.5 um |
| loads | two res_high_po units of 1.41 um by 5.305 um in series, 3.0 kOhm at tt |
| tail | 200 uA, a 1:10 mirror of the 20 uA reference |
| binding target | noise at ss and 1.62 V |
| predicted at the worst case | gain 5.14 V/V (ss, 1.62 V), bandwidth 346.5 MHz (ss, 1.62 V), noise 8.90 nV/rtHz (ss, 1.62 V) |

The predicted figures come from `make size`, whose ngspice check of the same sizing agrees within 0.22 % in gain, 0.94 % in bandwidth and 0.23 % in noise at every case. The load model counts 0.9 fF of drain wiring a finger, taken from the extracted pair, because that wiring is as large as the devices' own drain capacitance.

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project needs and does not provide. Only a run whose last line is SIGNOFF PASS is signed off. `signoff/primitives.toml` includes the locked `signoff/primitives.limits.toml`. `signoff/pending` lists every row, cell and fault that is not met or not built yet, and a run whose failures are all on that list ends with SIGNOFF OPEN.

LVS does not compare resistor bodies, so `make checks` also reads every res_high_po body from the GDS and fails on any width or length more than 1 % from the schematic's (`kasp.checks.bodies`). The same target runs the guard-ring check on every cell that has a ring. `.ci/run` runs it before sign-off.

## Tools

| tool | use |
|---|---|
| `signoff` | DRC (KLayout and Magic), LVS (netgen), extraction (Magic) and the specification's benches |
| ngspice 45, Magic, netgen, KLayout | run by `signoff` |
| sky130A under `$PDK_ROOT` | device models, DRC decks and Magic tech file |
| Python 3.11 | `.venv` with klayout, numpy, scipy, matplotlib and pytest; `.venv-hdl21` with hdl21 7.0.0, sky130-hdl21 7.0.0 and klayout |

All packages that the request names are served. Note that the generic `Nmos` of hdl21 maps to nfet_20v0 under sky130-hdl21, so the schematic generators use the kit's `NMOS_1p8V_STD` and `PMOS_1p8V_STD` directly.

## Use

On a fresh machine:

    make
    make test

`make` creates both venvs, sizes the preamplifier (`make size`), writes every netlist to `build/netlist/` and every layout to `build/gds/`, runs the layout checks and runs sign-off. `make test` runs the pytest suite. `.ci/run` runs the tests, the builds, the layout checks and sign-off on a clean clone and prints `signoff/pending`. It does not size again, because the tests solve the committed tables again and hold the answer to `sizing.json`, and a short characterisation to the tables.

| path | contents |
|---|---|
| `kasp/tech.py`, `kasp/draw.py` | layers and design rules of the kit; rectangles, cuts, vias and pins |
| `kasp/primitives/` | layout generators |
| `kasp/schematics/` | Hdl21 generators, run in `.venv-hdl21` |
| `kasp/cells.py` | the cells that are built and signed off |
| `kasp/checks/` | the project's layout checks: the guard ring and the resistor bodies, run on every cell by `make checks` |
| `kasp/estimate.py` | hand calculations of a drain capacitance, a load resistance at any corner and a MIM capacitance |
| `kasp/sizing/` | the preamplifier's sizing: `characterise.py` (ngspice width sweeps), `solve.py` (fixed power and fixed bandwidth), `check.py` (ngspice .ac and .noise of a solution) |
| `blocks/preamp/` | `sizing.toml`, the sizing request, and `sizing.json`, its answer (generated by `make size`) |
| `benches/` | ngspice benches of the specification's rows |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | library manual, sizing method and its generated report, design review and CI budget |
| `tests/cases/sizing/` | the characterisation tables that `make size` wrote, from which the tests solve again |
