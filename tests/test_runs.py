import pytest

from kasp import runs

LOG = """Circuit: preamplifier differential gain and bandwidth into 50 fF
gain = 5.24252
gain = 5.19000
gain = 5.30000
bw_mhz = 6.5767210000e+02
"""


def test_every_value_under_a_name_is_kept_in_order():
    found = runs.printed(LOG, ["gain", "bw_mhz"])
    assert found == {"gain": [5.24252, 5.19, 5.3], "bw_mhz": [657.6721]}


def test_unequal_values_are_kept_in_either_order():
    swapped = LOG.replace("5.19000", "5.30001").replace("5.30000", "5.19000")
    assert runs.printed(swapped, ["gain"])["gain"] == [5.24252, 5.30001, 5.19]


def test_a_name_never_printed_fails():
    with pytest.raises(runs.RunError, match="printed no vn_nv"):
        runs.printed(LOG, ["gain", "vn_nv"])


@pytest.mark.parametrize("value", ["5.2x", "nan", "inf", "-"])
def test_a_garbled_value_fails(value):
    with pytest.raises(runs.RunError, match="gain printed as"):
        runs.printed(LOG.replace("5.19000", value), ["gain"])


def test_an_ngspice_error_line_fails():
    with pytest.raises(runs.RunError, match="ngspice reported"):
        runs.printed(LOG + "Error: no such vector twice_p\n", ["gain"])


def test_names_not_asked_for_are_ignored():
    assert runs.printed(LOG + "low = banana\n", ["bw_mhz"]) == {"bw_mhz": [657.6721]}


def test_a_configuration_that_signoff_cannot_read_fails(tmp_path):
    with pytest.raises(runs.RunError, match="failed"):
        runs.simulate(tmp_path / "missing.toml", ["ac"], tmp_path / "out")


def test_signoff_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runs.RunError, match="signoff is not on PATH"):
        runs.simulate("signoff/preamp.toml", ["ac"], tmp_path / "out")


def stand_in_signoff(folder, printed):
    """A signoff on PATH that leaves one run of ac and ends as a missed row does."""
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n"
                      "out=$(echo \"$@\" | sed 's/.*--out \\([^ ]*\\).*/\\1/')\n"
                      "mkdir -p \"$out/spec/ac/tt\"\n"
                      "echo 'gain = 3.1' > \"$out/spec/ac/tt/run.log\"\n"
                      f"echo '{printed}'\n"
                      "exit 1\n")
    script.chmod(0o755)


@pytest.mark.parametrize("printed", ["row gain, missed on the schematic: 3.1 V/V (at least 4)",
                                     "row gain, missed: 3.1 V/V (at least 4)"])
def test_a_missed_row_fails_unless_a_miss_is_expected(tmp_path, monkeypatch, printed):
    stand_in_signoff(tmp_path, printed)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(runs.RunError, match="failed"):
        runs.simulate("signoff/preamp.toml", ["ac"], tmp_path / "out")
    found = runs.simulate("signoff/preamp.toml", ["ac"], tmp_path / "out", misses=True)
    assert runs.printed(found["ac"]["tt"], ["gain"]) == {"gain": [3.1]}


def test_a_run_that_measured_nothing_fails_even_when_a_miss_is_expected(tmp_path, monkeypatch):
    stand_in_signoff(tmp_path, "row gain, missed on the schematic; row bandwidth, not measured")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(runs.RunError, match="failed"):
        runs.simulate("signoff/preamp.toml", ["ac"], tmp_path / "out", misses=True)


def test_an_error_that_misses_no_row_fails_even_when_a_miss_is_expected(tmp_path, monkeypatch):
    stand_in_signoff(tmp_path, "SIGNOFF ERROR: the extracted netlist is missing")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(runs.RunError, match="failed"):
        runs.simulate("signoff/preamp.toml", ["ac"], tmp_path / "out", misses=True, schematic=False)
