import argparse
import importlib
import sys
from pathlib import Path

from kasp import cells

MODULES = {
    "mos": "mos",
    "cc_pair": "pair",
    "res_array": "resistors",
    "cap_array": "capacitors",
    "mirror": "mirror",
    "guard": "guard",
    "preamp": "preamp",
    "romcol": "romcol",
    "rom_array": "rom_array",
    "sense_latch": "latch",
    "wl_driver": "driver",
}

# layouts whose module is not named as the schematic's
LAYOUT_MODULES = {"romcol": "column"}


def generator(name, view="layout"):
    """Layout or schematic generator of a primitive or a block, by its name."""
    module = MODULES[name]
    if view == "layout":
        package = "kasp.blocks" if name in dict(cells.BLOCKS + cells.COLUMN) else "kasp.primitives"
        module = LAYOUT_MODULES.get(name, module)
    else:
        package = "kasp.schematics"
    return getattr(importlib.import_module(f"{package}.{module}"), name)


def layouts(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, params in cells.PRIMITIVES + cells.COLUMN + cells.BLOCKS:
        cell = generator(name)(**params)
        cell.layout().write(str(folder / f"{cell.name}.gds"))
        print(f"gds {cell.name}")


def netlists(folder):
    import hdl21

    folder.mkdir(parents=True, exist_ok=True)
    for name, params in cells.PRIMITIVES + cells.COLUMN + cells.BLOCKS:
        module = generator(name, "schematic")(**params)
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
