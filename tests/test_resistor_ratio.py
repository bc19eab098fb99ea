import subprocess

import pytest

from kasp import estimate, runs
from conftest import ROOT, signoff_sim

BENCH = ROOT / "benches/loads_ratio.sp"
NAMES = ("ra_ohm", "rb_ohm", "ratio", "ratio_error_pct")


def bench_on_ideal(tmp_path, ra, rb, stand_in="loads_ratio_ideal.inc"):
    """The ratio deck run by ngspice on ideal resistors in place of the array."""
    title, body = BENCH.read_text().split("\n", 1)
    stand_in = ROOT / "tests/cases" / stand_in
    deck = tmp_path / "ratio.sp"
    deck.write_text(f"{title}\n.param vdd=1.8 ra_test={ra} rb_test={rb}\n.include {stand_in}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return runs.printed(result.stdout + result.stderr, NAMES, deck.name)


@pytest.mark.parametrize("ra, rb", [(2020.0, 1000.0), (1980.0, 1000.0)])
def test_ratio_error_is_read_on_either_side_of_two(tmp_path, ra, rb):
    figures = bench_on_ideal(tmp_path, ra, rb)
    assert figures["ra_ohm"][0] == pytest.approx(ra, rel=1e-6)
    assert figures["rb_ohm"][0] == pytest.approx(rb, rel=1e-6)
    assert figures["ratio_error_pct"][0] == pytest.approx(1.0, rel=1e-6)


def test_open_half_resistor_fails_the_bench(tmp_path):
    with pytest.raises(runs.RunError, match="divide"):
        bench_on_ideal(tmp_path, 2000.0, 1000.0, stand_in="loads_ratio_open.inc")


def test_extracted_ratio_loads_match_the_unit_estimate(built):
    """Two units of 2.85 um by 2.3 um in series for A, and two such strings in
    parallel for B, one unit's worth, at tt and 27 C. The short units carry a
    larger share of head and wiring resistance than the preamplifier load."""
    figures = signoff_sim("loads_ratio", "--corner", "tt")["tt"]
    unit = estimate.unit_resistance(2.85, 2.3, 27.0)
    assert figures["ra_ohm"] == pytest.approx(2 * unit, rel=0.03), figures
    assert figures["rb_ohm"] == pytest.approx(unit, rel=0.03), figures
