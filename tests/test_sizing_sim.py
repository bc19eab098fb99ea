"""The characterisation and the check against second simulations and hand
calculations in ngspice."""
import dataclasses
import re

import pytest

from kasp import estimate
from kasp.sizing import SizingError, characterise, check, solve, spice
from conftest import ROOT, signoff_sim

FINGERS = 40
STEP = 1e-3


def finger_deck(sweep, point, body, control, fingers=1):
    """Fingers of the swept device at the table's operating point, every
    terminal held by a voltage source."""
    devices = "\n".join(spice.finger(f"x{index}", "d", "g", "s", "b", sweep.finger_width, sweep.length)
                        for index in range(fingers))
    return f"""* one operating point of the sweep
{spice.model_header(sweep.case)}
vd d 0 {sweep.bias.drain} {body.get('d', '')}
vg g 0 {sweep.bias.gate} {body.get('g', '')}
vs s 0 {point.vs} {body.get('s', '')}
vb b 0 0 {body.get('b', '')}
{devices}
.control
set num_threads=1
{control}
.endc
.end
"""


def printed(text, *names):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-0-9.e+]+)", text, re.MULTILINE)
        assert match, (name, text[-2000:])
        found[name] = float(match[1])
    return found


def test_gm_and_gds_match_finite_differences(sizing_sweeps, tmp_path):
    sweep = sizing_sweeps["tt_1.80"]
    point = sweep.point(FINGERS)
    gate, drain = sweep.bias.gate, sweep.bias.drain
    control = "\n".join([
        f"dc vg {gate - STEP} {gate + STEP} {STEP}",
        f"let gm = (i(vd)[0] - i(vd)[2]) / {2 * STEP} * {FINGERS}", "print gm",
        f"dc vd {drain - STEP} {drain + STEP} {STEP}",
        f"let gds = (i(vd)[0] - i(vd)[2]) / {2 * STEP} * {FINGERS}", "print gds",
        "op", f"let id = -i(vd) * {FINGERS}", "print id"])
    found = printed(spice.run(finger_deck(sweep, point, {}, control), tmp_path), "gm", "gds", "id")
    assert found["id"] == pytest.approx(sweep.bias.half_current, rel=1e-3)
    assert point.gm == pytest.approx(found["gm"], rel=0.02)
    assert point.gds == pytest.approx(found["gds"], rel=0.02)


def test_capacitances_match_the_ac_terminal_currents(sizing_sweeps, tmp_path):
    """Each terminal driven alone at 1 MHz: the gate current gives Cgs, Cgd and
    Cgb, and the drain current the drain's own capacitance."""
    sweep = sizing_sweeps["ss_1.62"]
    point = sweep.point(FINGERS)
    found = {}
    for terminal, names in (("s", {"cgs": "imag(i(vg))"}), ("d", {"cgd": "imag(i(vg))", "cdd": "-imag(i(vd))"}),
                            ("b", {"cgb": "imag(i(vg))"})):
        control = "\n".join(["ac lin 1 1meg 1meg"] +
                            [f"let {name} = {current} / (2 * pi * 1e6) * {FINGERS}" for name, current in names.items()] +
                            [f"print {' '.join(names)}"])
        text = spice.run(finger_deck(sweep, point, {terminal: "ac 1"}, control), tmp_path / terminal)
        found |= printed(text, *names)
    for name in ("cgs", "cgd", "cgb", "cdd"):
        assert getattr(point, name) == pytest.approx(found[name], rel=0.05), (name, found)


def test_fingers_scale_exactly(sizing_sweeps, tmp_path):
    """Forty fingers at the full current against one finger at a fortieth of it
    scaled forty times, the noise density included."""
    sweep = sizing_sweeps["tt_1.80"]
    point = sweep.point(FINGERS)
    control = "\n".join(["op", f"let gm = @m.x0.msky130_fd_pr__nfet_01v8[gm] * {FINGERS}",
                         "let id = -i(vd)", "print gm id",
                         "noise v(sense) vg lin 1 10meg 10meg",
                         "let sid = noise1.onoise_spectrum ^ 2", "print sid"])
    deck = finger_deck(sweep, point, {"g": "ac 1"}, control, FINGERS).replace(
        "\n.control", "\nhsense sense 0 vd 1\n.control")
    found = printed(spice.run(deck, tmp_path), "gm", "id", "sid")
    assert found["id"] == pytest.approx(sweep.bias.half_current, rel=1e-3)
    assert point.gm == pytest.approx(found["gm"], rel=2e-3)
    assert point.sid == pytest.approx(found["sid"], rel=0.01)


def test_pair_bench_drain_capacitance_matches_the_sweep(built, sizing_cases, tmp_path):
    """The pair bench on the schematic of the 32-finger pair against the
    sweep's drain capacitance at the same bias."""
    tt = next(case for case in sizing_cases if case.label == "tt_1.80")
    bias = characterise.Bias(100e-6, 1.8 - 0.15, 1.8 - 0.37)
    sweep = characterise.characterise([tt], {"tt_1.80": bias}, 1.875, 0.5, [32], 1.41, tmp_path)["tt_1.80"]
    bench = signoff_sim("pair", "--corner", "tt", "--schematic")["tt"]
    assert sweep.points[0].cdd * 1e15 == pytest.approx(bench["drain_a_ff"], rel=0.01)


def test_load_resistance_matches_the_hand_calculation(sizing_sweeps, sizing_request):
    """The swept res_high_po unit at every corner against the model's sheet,
    head, width bias and temperature terms."""
    for label in ("tt_1.80", "ss_1.80", "ff_1.80"):
        sweep = sizing_sweeps[label]
        case = sweep.case
        for length in (2.0, 5.305):
            hand = estimate.unit_resistance(sizing_request.load_width, length, case.temp, res=case.res,
                                            process=case.process)
            assert sweep.unit_resistance(length) == pytest.approx(hand, rel=0.005), (label, length)
    assert sizing_sweeps["ss_1.80"].unit_resistance(5.305) > 1.15 * sizing_sweeps["tt_1.80"].unit_resistance(5.305)


def test_short_characterisation_matches_the_committed_table(sizing_sweeps, sizing_cases, sizing_request, tmp_path):
    tt = next(case for case in sizing_cases if case.label == "tt_1.80")
    fingers = [8, FINGERS, 128]
    fresh = characterise.characterise([tt], {"tt_1.80": sizing_sweeps["tt_1.80"].bias}, sizing_request.finger_width,
                                      sizing_request.length, fingers, sizing_request.load_width, tmp_path)["tt_1.80"]
    assert fresh.head_ohm == pytest.approx(sizing_sweeps["tt_1.80"].head_ohm, rel=0.005)
    assert fresh.ohm_per_um == pytest.approx(sizing_sweeps["tt_1.80"].ohm_per_um, rel=0.005)
    for point in fresh.points:
        committed = sizing_sweeps["tt_1.80"].point(point.fingers)
        for name in characterise.POINT_FIELDS[2:]:
            assert getattr(point, name) == pytest.approx(getattr(committed, name), rel=0.005), (point.fingers, name)


def test_every_generated_deck_runs_one_thread(sizing_sweeps, sizing_request):
    sweep = sizing_sweeps["tt_1.80"]
    solution = solve.solve_power(sizing_request, sizing_sweeps, sizing_request.tail)
    for deck in (characterise.sweep_deck(sweep.case, sweep.bias, 1.875, 0.5, [4, 8], 1.41),
                 check.check_deck(sizing_request, solution, sweep.case)):
        block = re.search(r"(?s)\.control(.*?)\.endc", deck)[1]
        assert "set num_threads=1" in block
    assert "ad=0.2625 as=0.2625 pd=2.155 ps=2.155" in characterise.sweep_deck(
        sweep.case, sweep.bias, 1.875, 0.5, [4], 1.41)


# what ngspice prints

@pytest.fixture(scope="module")
def sweep_output(sizing_cases, tmp_path_factory):
    tt = next(case for case in sizing_cases if case.label == "tt_1.80")
    bias = characterise.Bias(100e-6, 1.65, 1.5)
    folder = tmp_path_factory.mktemp("sweep")
    return spice.run(characterise.sweep_deck(tt, bias, 1.875, 0.5, [4, 8], 1.41), folder), tt, bias


def test_sweep_output_parses(sweep_output):
    text, case, bias = sweep_output
    sweep = characterise.parse_sweep(text, case, bias, 1.875, 0.5, [4, 8])
    assert [point.fingers for point in sweep.points] == [4, 8]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("sweep done", ""), "truncated"),
    (lambda text: text[:text.index("noise 8")], "truncated"),
    (lambda text: re.sub(r"^(point 8 \S+) \S+", r"\1 1.2.3", text, flags=re.MULTILINE), "unreadable"),
    (lambda text: re.sub(r"^(point 4 \S+) \S+", r"\1", text, flags=re.MULTILINE), "garbled sweep"),
    (lambda text: re.sub(r"^resistor .*$", "resistor 1", text, flags=re.MULTILINE), "garbled resistor"),
    (lambda text: "", "truncated"),
])
def test_garbled_sweep_output_fails(sweep_output, damage, message):
    text, case, bias = sweep_output
    with pytest.raises(SizingError, match=message):
        characterise.parse_sweep(damage(text), case, bias, 1.875, 0.5, [4, 8])


def test_ngspice_error_voids_the_run(tmp_path):
    with pytest.raises(SizingError, match="ngspice"):
        spice.run("* broken\nx1 a b nosuchmodel\n.control\nset num_threads=1\nop\n.endc\n.end\n", tmp_path)


@pytest.mark.parametrize("text, message", [
    ("gain = 5.1\nbw_mhz = 400\n", "no vn_nv"),
    ("gain = 5.1\nbw_mhz = 4x0\nvn_nv = 7\n", "unreadable"),
    ("gain = 5.1\ngain = 5.2\nbw_mhz = 400\nvn_nv = 7\n", "printed twice"),
])
def test_garbled_check_output_fails(text, message):
    with pytest.raises(SizingError, match=message):
        check.parse_check(text, "tt_1.80")


# the check

@pytest.fixture(scope="module")
def checked(sizing_request, sizing_sweeps, tmp_path_factory):
    folder = tmp_path_factory.mktemp("check")
    return {mode: (solution, check.check(sizing_request, sizing_sweeps, solution, folder))
            for mode, solution in (("power", solve.solve_power(sizing_request, sizing_sweeps, sizing_request.tail)),
                                   ("bandwidth", solve.solve_bandwidth(sizing_request, sizing_sweeps)))}


@pytest.mark.parametrize("mode", ["power", "bandwidth"])
def test_each_solution_matches_its_ac_check_at_every_case(checked, mode):
    solution, simulated = checked[mode]
    assert simulated.keys() == solution.figures.keys() and len(simulated) == 9
    for label, predicted in solution.figures.items():
        found = simulated[label]
        assert found.gain == pytest.approx(predicted.gain, rel=0.03), label
        assert found.bandwidth == pytest.approx(predicted.bandwidth, rel=0.05), label
        assert found.noise == pytest.approx(predicted.noise, rel=0.05), label


def test_check_at_ss_uses_the_high_resistors(sizing_request, sizing_sweeps, checked, sizing_cases, tmp_path):
    """The same sizing at ss with the nominal resistor files must read a
    higher bandwidth and a lower gain, by the ratio of the two loads."""
    solution, simulated = checked["power"]
    ss = next(case for case in sizing_cases if case.label == "ss_1.80")
    nominal = dataclasses.replace(ss, res="nom", cap="nom")
    text = spice.run(check.check_deck(sizing_request, solution, nominal), tmp_path)
    plain = check.parse_check(text, "ss_1.80 nominal")
    high = simulated["ss_1.80"]

    sweep = sizing_sweeps["ss_1.80"]
    point = sweep.point(solution.fingers)
    loads = {res: 2 * estimate.unit_resistance(1.41, solution.load_length, 125.0, res=res, process="ss")
             for res in ("high", "nom")}
    predicted = {res: solve.figures(sizing_request, sweep, point, solution.tail, load, 0) for res, load in loads.items()}
    assert high.bandwidth == pytest.approx(predicted["high"].bandwidth, rel=0.02)
    assert plain.bandwidth == pytest.approx(predicted["nom"].bandwidth, rel=0.02)
    assert plain.bandwidth / high.bandwidth == pytest.approx(
        predicted["nom"].bandwidth / predicted["high"].bandwidth, rel=0.01)
    assert plain.bandwidth > 1.1 * high.bandwidth and plain.gain < high.gain


def test_replica_load_matches_its_check(sizing_request, sizing_sweeps, tmp_path):
    """A scaled replica stage of an eighth on each output, simulated as a real
    pair with its own loads and tail."""
    replica = dataclasses.replace(sizing_request, alpha=0.125, bandwidth=250e6)
    solution = solve.solve_power(replica, sizing_sweeps, replica.tail)
    assert solution.replica_fingers == round(solution.fingers / 8)
    simulated = check.check(replica, {label: sizing_sweeps[label] for label in ("tt_1.80", "ss_1.62", "ff_1.98")},
                            solution, tmp_path)
    plain = solve.solve_power(dataclasses.replace(replica, alpha=0.0), sizing_sweeps, replica.tail)
    for label, found in simulated.items():
        predicted = solution.figures[label]
        assert predicted.bandwidth < 0.85 * plain.figures[label].bandwidth, label
        assert found.gain == pytest.approx(predicted.gain, rel=0.03), label
        assert found.bandwidth == pytest.approx(predicted.bandwidth, rel=0.05), label


def test_swing_of_074_cannot_meet_the_bandwidth_target(sizing_request, sizing_cases, tmp_path):
    """The load of the first plan (0.74 V at 200 uA) with the extracted drain
    wiring counted: the noise sets 40 fingers, and ss misses 340 MHz."""
    wide = dataclasses.replace(sizing_request, swing=0.74, tail=200e-6, gain=5.0)
    sizing_sweeps = characterise.characterise(sizing_cases, solve.first_biases(wide, sizing_cases, wide.tail), wide.finger_width,
                                       wide.length, [32, 36, 40, 44], wide.load_width, tmp_path)
    with pytest.raises(SizingError, match=r"infeasible: bandwidth at ss_1.62 needs 340 MHz; the best reached is "
                                          r"28\d\.\d MHz at 40 fingers"):
        solve.solve_power(wide, sizing_sweeps, wide.tail)
