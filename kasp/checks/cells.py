import argparse
import sys
from pathlib import Path

from kasp import build, cells
from kasp.checks import bodies, ring

# MIMs lie in met3 and met4, far above the substrate, so the array carries no tap ring
RINGLESS = {"cap_array"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.checks.cells",
                                     description="Run the project's layout checks on every built cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    failed = 0
    for name, params in cells.PRIMITIVES + cells.COLUMN:
        cell = build.generator(name)(**params).name
        gds = str(args.gds / f"{cell}.gds")
        if name not in RINGLESS:
            failed += ring.main([gds, cell]) != 0
        if name == "res_array":
            failed += bodies.main([gds, str(args.netlist / f"{cell}.spice"), cell]) != 0

    # a block named here must have its layout, so a missing file fails
    for name, _ in cells.BLOCKS:
        failed += ring.main([str(args.gds / f"{name}.gds"), name]) != 0
    print(f"checks: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
