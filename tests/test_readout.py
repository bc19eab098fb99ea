import subprocess
import sys

import pytest

from kasp import readout, romcode
from conftest import ROOT

STEP = 100
PERIOD = 12000
LEAD = 1000
EDGE = 200
SENSE = 1000
ORDER = (15, *range(16))
VDD = 1.8


class Bench:
    """Waveforms as the read bench writes them, on a grid of STEP ps. Every
    edge starts and ends on a sample, so the linear crossings are exact."""

    def __init__(self, code=None, order=ORDER, delay=2000, slow=None, vdd=VDD, high=None, low=0.0,
                 overlap=0):
        self.code = code or romcode.read_code()
        self.order = order
        self.vdd = vdd
        self.end = LEAD + len(order) * PERIOD
        self.points = {name: [(0, 0.0)] for name in readout.COLUMNS[2:]}
        self.points["v(vdd)"] = [(0, vdd)]
        levels = (low, vdd if high is None else high)
        slow = slow or {}
        for bit in range(romcode.BITS):
            self.points[f"v(q{bit})"] = [(0, low)]

        held = [0] * romcode.BITS
        for cycle, word in enumerate(order):
            start = self.start(cycle)
            self.pulse(f"v(wl{word})", start, start + PERIOD - 3 * EDGE + overlap)
            self.pulse("v(sae)", start + SENSE, start + SENSE + 600)
            for bit in range(romcode.BITS):
                value = (self.code[word] >> bit) & 1
                if value != held[bit]:
                    crossing = start + slow.get((cycle, bit), slow.get(cycle, delay))
                    self.edge(f"v(q{bit})", crossing, levels[value])
                    held[bit] = value

    def start(self, cycle):
        return LEAD + cycle * PERIOD

    def edge(self, name, crossing, level):
        """A ramp of EDGE ps whose middle is at the crossing."""
        points = self.points[name]
        points += [(crossing - EDGE // 2, points[-1][1]), (crossing + EDGE // 2, level)]

    def pulse(self, name, rise, fall):
        self.edge(name, rise, self.vdd)
        self.edge(name, fall, 0.0)

    def sampled(self, name):
        points = self.points[name]
        values = []
        for time in range(0, self.end + 1, STEP):
            before = [point for point in points if point[0] <= time][-1]
            after = next((point for point in points if point[0] > time), before)
            if after[0] == before[0]:
                values.append(before[1])
            else:
                values.append(before[1] + (after[1] - before[1]) * (time - before[0]) / (after[0] - before[0]))
        return values

    def columns(self):
        found = {"time": [time * 1e-12 for time in range(0, self.end + 1, STEP)]}
        found.update({name: self.sampled(name) for name in self.points})
        return found

    def write(self, path, columns=None, names=None):
        columns = columns or self.columns()
        names = names or list(columns)
        rows = zip(*columns.values())
        lines = [" " + "".join(f"{name:<15}" for name in names)]
        lines += [" " + "".join(f"{value:.7e}  " for value in row) for row in rows]
        path.write_text("\n".join(lines) + "\n")
        return path


def index(time):
    return time // STEP


def lines_of(path):
    return path.read_text().splitlines()


def rewritten(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *args):
    code = readout.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.fixture
def waveforms(tmp_path):
    return tmp_path / "read.txt"


def test_a_correct_read_gives_sixteen_words_and_the_edge_delay(capsys, waveforms):
    code, out, err = run(capsys, Bench().write(waveforms))
    assert code == 0, err
    assert figures(out) == {"words_correct": 16, "read_time_ns": pytest.approx(2.0, abs=1e-6),
                            "sae_to_q_ns": pytest.approx(1.0, abs=1e-6)}
    assert "word 3 code aa read aa 2.000 ns" in out.splitlines()


@pytest.mark.parametrize("slow, worst", [({4: 4000, 9: 3500}, 4.0), ({4: 3500, 9: 4000}, 4.0),
                                         ({1: 5100, 16: 3000}, 5.1), ({1: 3000, 16: 5100}, 5.1)])
def test_the_worst_read_time_is_picked_in_either_order(capsys, waveforms, slow, worst):
    code, out, err = run(capsys, Bench(slow=slow).write(waveforms))
    assert code == 0, err
    assert figures(out)["read_time_ns"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("slow, worst", [({(4, 0): 4500, (9, 4): 3000}, 3.5), ({(4, 0): 3000, (9, 4): 4500}, 3.5)])
def test_the_worst_sae_to_q_is_picked_in_either_order(capsys, waveforms, slow, worst):
    code, out, err = run(capsys, Bench(slow=slow).write(waveforms))
    assert code == 0, err
    assert figures(out)["sae_to_q_ns"] == pytest.approx(worst, abs=1e-6)


def test_sae_to_q_runs_from_sae_rising_not_falling(capsys, waveforms):
    """The latch's edge is SAE rising; measured from SAE falling, the same
    read would give 0.4 ns."""
    code, out, err = run(capsys, Bench(delay=SENSE + 1000).write(waveforms))
    assert code == 0, err
    assert figures(out)["sae_to_q_ns"] == pytest.approx(1.0, abs=1e-6)


def test_a_q_edge_before_sae_rises_fails(capsys, waveforms):
    code, out, err = run(capsys, Bench(slow={(6, 1): SENSE - 400}).write(waveforms))
    assert code == 1
    assert "word 5" in err and "before SAE rises" in err


@pytest.mark.parametrize("slow", [{(4, 0): 4500, (4, 7): 2500}, {(4, 0): 2500, (4, 7): 4500}])
def test_the_last_bit_to_cross_sets_the_read_time(capsys, waveforms, slow):
    code, out, err = run(capsys, Bench(slow=slow).write(waveforms))
    assert code == 0, err
    assert figures(out)["read_time_ns"] == pytest.approx(4.5, abs=1e-6)


def test_the_warm_up_cycle_is_not_judged(capsys, waveforms):
    code, out, err = run(capsys, Bench(slow={0: 9000}).write(waveforms))
    assert code == 0, err
    assert figures(out)["read_time_ns"] == pytest.approx(2.0, abs=1e-6)
    assert len([line for line in out.splitlines() if line.startswith("word ")]) == 16


def test_words_read_in_another_order_are_judged_by_their_wordline(capsys, waveforms):
    code, out, err = run(capsys, Bench(order=(0, *reversed(range(16)))).write(waveforms))
    assert code == 0, err
    assert figures(out)["words_correct"] == 16


def test_a_word_whose_bits_already_hold_has_no_read_time(capsys, tmp_path, waveforms):
    repeated = list(romcode.read_code())
    repeated[1] = repeated[0]
    code_file = tmp_path / "code.hex"
    code_file.write_text("".join(f"{word:02x}\n" for word in repeated))
    code, out, err = run(capsys, Bench(code=tuple(repeated)).write(waveforms), code_file)
    assert code == 0, err
    assert "word 1 code 00 read 00 no Q edge" in out.splitlines()
    assert figures(out) == {"words_correct": 16, "read_time_ns": pytest.approx(2.0, abs=1e-6),
                            "sae_to_q_ns": pytest.approx(1.0, abs=1e-6)}


def test_one_wrong_bit_gives_fifteen(capsys, waveforms):
    wrong = list(romcode.read_code())
    wrong[6] ^= 1 << 5
    code, out, err = run(capsys, Bench(code=tuple(wrong)).write(waveforms))
    assert code == 0, err
    assert figures(out)["words_correct"] == 15
    assert "word 6 code 04 read 24 2.000 ns" in out.splitlines()


def test_q0_and_q7_exchanged_miss_the_words_whose_end_bits_differ(capsys, waveforms):
    bench = Bench()
    names = list(bench.columns())
    first, last = names.index("v(q0)"), names.index("v(q7)")
    names[first], names[last] = names[last], names[first]
    code, out, err = run(capsys, bench.write(waveforms, names=names))
    assert code == 0, err
    # 55, aa, 01, 80 and fe differ in their end bits
    assert figures(out)["words_correct"] == 11


def test_hand_computed_read_time(capsys, waveforms):
    bench = Bench(vdd=1.62, slow={(7, 2): 3000})
    columns = bench.columns()
    start = bench.start(7)
    columns["v(q2)"][index(start + 3000)] = 0.30
    columns["v(q2)"][index(start + 3100)] = 1.50
    code, out, err = run(capsys, bench.write(waveforms, columns))
    assert code == 0, err
    # word 6 raises Q[2] through 0.81 V between 0.30 V at 3.0 ns and 1.50 V at 3.1 ns
    hand = 3.0 + 0.1 * (0.81 - 0.30) / (1.50 - 0.30)
    assert hand == pytest.approx(3.0425)
    assert figures(out) == {"words_correct": 16, "read_time_ns": pytest.approx(hand, abs=1e-6),
                            "sae_to_q_ns": pytest.approx(hand - SENSE / 1000, abs=1e-6)}


@pytest.mark.parametrize("level, crossing", [(0.9 / 0.99, 9.999), (0.882 / 0.99, 10.001)])
def test_a_read_time_either_side_of_ten_ns_is_reported_exactly(capsys, waveforms, level, crossing):
    bench = Bench(slow={(7, 2): 10000})
    columns = bench.columns()
    columns["v(q2)"][index(bench.start(7) + 10000)] = level
    code, out, err = run(capsys, bench.write(waveforms, columns))
    assert code == 0, err
    assert figures(out)["read_time_ns"] == pytest.approx(crossing, abs=1e-6)
    assert (figures(out)["read_time_ns"] > 10) == (crossing > 10)


@pytest.mark.parametrize("high, low, correct", [(0.9 * VDD + 0.002, 0.0, 16), (0.9 * VDD - 0.002, 0.0, 1),
                                                (VDD, 0.1 * VDD - 0.002, 16), (VDD, 0.1 * VDD + 0.002, 1)])
def test_q_settles_only_beyond_ninety_and_ten_percent(capsys, waveforms, high, low, correct):
    code, out, err = run(capsys, Bench(high=high, low=low).write(waveforms))
    assert figures(out)["words_correct"] == correct
    if correct == 16:
        assert code == 0, err
    else:
        # only the word whose bits all sit at the other level is read
        assert code == 1
        assert "Q did not settle" in err
        assert "read_time_ns" not in out


def test_a_q_stuck_at_mid_rail_fails_after_printing_the_count(capsys, waveforms):
    bench = Bench()
    bench.points["v(q5)"] = [(0, VDD / 2)]
    code, out, err = run(capsys, bench.write(waveforms))
    assert code == 1
    assert figures(out) == {"words_correct": 0}
    assert "Q[5] of word 0 at 0.900 V" in err
    assert "word 2 code 55 read 01x10101 2.000 ns" in out.splitlines()


def test_no_q_edge_in_any_cycle_fails_after_printing_the_count(capsys, waveforms):
    bench = Bench()
    for bit in range(romcode.BITS):
        bench.points[f"v(q{bit})"] = [(0, 0.0)]
    code, out, err = run(capsys, bench.write(waveforms))
    assert code == 1
    assert figures(out) == {"words_correct": 1}
    assert "no Q bit crosses half of VDD" in err


def test_columns_are_found_in_any_order_and_case(capsys, waveforms):
    columns = Bench(slow={5: 3000}).columns()
    shuffled = dict(sorted(columns.items(), key=lambda item: item[0][::-1]))
    code, out, err = run(capsys, Bench().write(waveforms, shuffled, [name.upper() for name in shuffled]))
    assert code == 0, err
    assert figures(out) == {"words_correct": 16, "read_time_ns": pytest.approx(3.0, abs=1e-6),
                            "sae_to_q_ns": pytest.approx(2.0, abs=1e-6)}


def test_a_wordline_falling_as_the_next_rises_is_one_hot(capsys, waveforms):
    code, out, err = run(capsys, Bench(overlap=3 * EDGE).write(waveforms))
    assert code == 0, err
    assert figures(out)["words_correct"] == 16


def test_two_wordlines_high_together_fail(capsys, waveforms):
    code, out, err = run(capsys, Bench(overlap=3 * EDGE + 1000).write(waveforms))
    assert code == 1
    assert "not one-hot" in err


def test_a_wordline_left_high_fails(capsys, waveforms):
    bench = Bench()
    bench.points["v(wl3)"] = bench.points["v(wl3)"][:3]
    code, out, err = run(capsys, bench.write(waveforms))
    assert code == 1
    assert "WL4 and WL3 are high" in err


def test_no_wordline_edge_fails(capsys, waveforms):
    bench = Bench()
    for word in range(16):
        bench.points[f"v(wl{word})"] = [(0, 0.0)]
    code, out, err = run(capsys, bench.write(waveforms))
    assert code == 1
    assert "no wordline rises" in err
    assert out == ""


def test_a_wordline_without_its_edge_fails(capsys, waveforms):
    bench = Bench()
    bench.points["v(wl5)"] = [(0, 0.0)]
    code, out, err = run(capsys, bench.write(waveforms))
    assert code == 1
    assert "each of the 16 words is needed exactly once" in err


def test_a_word_read_twice_fails(capsys, waveforms):
    order = (15, *range(5), 4, *range(6, 16))
    code, out, err = run(capsys, Bench(order=order).write(waveforms))
    assert code == 1
    assert "each of the 16 words is needed exactly once" in err


def test_a_cycle_beyond_the_seventeen_fails(capsys, waveforms):
    code, out, err = run(capsys, Bench(order=(*ORDER, 3)).write(waveforms))
    assert code == 1
    assert "each of the 16 words is needed exactly once" in err


def test_a_missing_file_fails(capsys, waveforms):
    code, out, err = run(capsys, waveforms)
    assert code == 1
    assert "no such file" in err


@pytest.mark.parametrize("name", ["v(q3)", "v(sae)", "v(vdd)", "time", "v(wl15)"])
def test_a_missing_column_fails(capsys, waveforms, name):
    columns = Bench().columns()
    del columns[name]
    code, out, err = run(capsys, Bench().write(waveforms, columns))
    assert code == 1
    assert f"no column {name}" in err


def test_a_repeated_column_fails(capsys, waveforms):
    columns = Bench().columns()
    names = ["time" if name == "v(sae)" else name for name in columns]
    code, out, err = run(capsys, Bench().write(waveforms, columns, names))
    assert code == 1
    assert "column time appears more than once" in err


@pytest.mark.parametrize("garbled", ["1.2.3e-09", "abc", "nan", "inf", "1_0", "--1.0e+00"])
def test_a_garbled_number_fails(capsys, waveforms, garbled):
    lines = lines_of(Bench().write(waveforms))
    fields = lines[40].split()
    fields[7] = garbled
    lines[40] = " ".join(fields)
    code, out, err = run(capsys, rewritten(waveforms, lines))
    assert code == 1
    assert f"line 41: {garbled!r} under" in err


def test_a_short_row_fails(capsys, waveforms):
    lines = lines_of(Bench().write(waveforms))
    lines[100] = " ".join(lines[100].split()[:-1])
    code, out, err = run(capsys, rewritten(waveforms, lines))
    assert code == 1
    assert "line 101: 26 values under 27 names" in err


@pytest.mark.parametrize("rows", [0, 1])
def test_too_few_rows_fail(capsys, waveforms, rows):
    lines = lines_of(Bench().write(waveforms))
    code, out, err = run(capsys, rewritten(waveforms, lines[:1 + rows]))
    assert code == 1
    assert f"{rows} rows of samples" in err


def test_an_empty_file_fails(capsys, waveforms):
    waveforms.write_text("")
    code, out, err = run(capsys, waveforms)
    assert code == 1
    assert "not a header" in err


def test_a_blank_line_inside_the_data_fails(capsys, waveforms):
    lines = lines_of(Bench().write(waveforms))
    lines.insert(500, "")
    code, out, err = run(capsys, rewritten(waveforms, lines))
    assert code == 1
    assert "line 501: blank line inside the data" in err


def test_time_running_backwards_fails(capsys, waveforms):
    lines = lines_of(Bench().write(waveforms))
    lines[300], lines[301] = lines[301], lines[300]
    code, out, err = run(capsys, rewritten(waveforms, lines))
    assert code == 1
    assert "time runs backwards" in err


def test_a_garbled_code_file_fails(capsys, tmp_path, waveforms):
    code_file = tmp_path / "code.hex"
    code_file.write_text("00\n" * 15)
    code, out, err = run(capsys, Bench().write(waveforms), code_file)
    assert code == 1
    assert "ends after 15 words" in err


def test_the_module_reads_read_txt_in_the_signoff_folder(tmp_path):
    Bench().write(tmp_path / "read.txt")
    result = subprocess.run([sys.executable, "-m", "kasp.readout"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"words_correct": 16, "read_time_ns": 2.0, "sae_to_q_ns": 1.0}


def test_no_folder_and_no_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kasp.readout"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
