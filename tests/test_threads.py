import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = "set num_threads=1"


def configurations():
    return [path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]


def test_every_signoff_configuration_runs_ngspice_on_one_thread():
    found = configurations()
    assert found
    for path in found:
        config = tomllib.loads(path.read_text())
        assert LINE in config.get("spice", {}).get("init", []), path.name


def test_every_bench_control_block_sets_one_thread():
    decks = [path for path in [*(ROOT / "benches").iterdir(), *(ROOT / "tests/cases").glob("*.sp")]
             if ".control" in path.read_text()]
    assert decks
    for path in decks:
        block = re.search(r"(?s)\.control(.*?)\.endc", path.read_text())[1]
        assert LINE in block, path.name


def test_every_spiceinit_sets_one_thread():
    listed = subprocess.run(["git", "ls-files", "--others", "--cached", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    inits = [ROOT / name for name in listed if name.endswith(".spiceinit")]
    # sign-off writes its own under build/signoff; only those written here count
    inits += [path for path in (ROOT / "build").rglob(".spiceinit")
              if "signoff" not in path.relative_to(ROOT / "build").parts[:1]]
    for path in inits:
        assert LINE in path.read_text(), path
