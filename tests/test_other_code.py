import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "blocks/romcol/other_code.sh"


def run(*args):
    return subprocess.run(["sh", str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_no_code_is_refused_with_its_usage():
    result = run()
    assert result.returncode == 2
    assert "usage:" in result.stderr


@pytest.mark.parametrize("text", ["00\n" * 15, "00\nzz\n" + "00\n" * 14], ids=["short", "garbled"])
def test_a_code_that_is_not_sixteen_words_stops_before_any_build(tmp_path, text):
    code = tmp_path / "code.hex"
    code.write_text(text)
    copy = tmp_path / "copy"
    result = run(code, copy)
    assert result.returncode != 0
    assert "bench_words:" in result.stderr
    assert not (copy / "build").exists()


def test_a_missing_code_stops_before_any_build(tmp_path):
    copy = tmp_path / "copy"
    result = run(tmp_path / "nothing.hex", copy)
    assert result.returncode != 0
    assert not (copy / "build").exists()
