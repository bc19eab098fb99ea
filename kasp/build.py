import argparse
import sys
from pathlib import Path

from kasp import cells


def layouts(folder):
    from kasp.primitives.mos import mos
    from kasp.primitives.pair import cc_pair

    generators = {"cc_pair": cc_pair, "mos": mos}
    folder.mkdir(parents=True, exist_ok=True)
    for generator, params in cells.PRIMITIVES:
        cell = generators[generator](**params)
        cell.layout().write(str(folder / f"{cell.name}.gds"))
        print(f"gds {cell.name}")


def netlists(folder):
    import hdl21

    from kasp.schematics.mos import mos
    from kasp.schematics.pair import cc_pair

    generators = {"cc_pair": cc_pair, "mos": mos}
    folder.mkdir(parents=True, exist_ok=True)
    for generator, params in cells.PRIMITIVES:
        module = generators[generator](**params)
        with open(folder / f"{module.name}.spice", "w") as out:
            hdl21.netlist(module, out, fmt="spice")
        print(f"netlist {module.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.build")
    parser.add_argument("view", choices=["gds", "netlist"])
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    (layouts if args.view == "gds" else netlists)(args.folder)


if __name__ == "__main__":
    sys.exit(main())
