import argparse
import sys
from pathlib import Path

from . import derive, sizing, spec
from .cells import CELLS
from .devices import DeviceError
from .sizing.cap_pair import SizingError


def build(arguments):
    try:
        specification = spec.load(arguments.limits, arguments.inputs)
        result = sizing.size(specification, kit=arguments.kit)
    except (spec.SpecError, DeviceError, SizingError) as error:
        print(f"jester-column: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    derivation = out / "doc/derivation.md"
    derive.write(derivation)
    sizing_path = sizing.write(result, out / "design/sizing.json")
    written = [derivation, sizing_path]
    for cell in CELLS:
        written.append(cell.schematic.write(sizing_path, out / f"cells/{cell.name}.spice"))
        written.append(cell.layout.write(sizing_path, out / f"layout/{cell.name}.tcl"))
    for path in written:
        print(f"wrote {path}")
    return 0


def cells(arguments):
    print(" ".join(cell.name for cell in CELLS))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jester-column")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="size the slice from the specification and write every view")
    command.add_argument("--limits", default=str(spec.LIMITS))
    command.add_argument("--inputs", default=str(spec.INPUTS))
    command.add_argument("--kit", default="sky130A")
    command.add_argument("--out", default=".", help="folder that receives doc/, design/, cells/ and layout/")
    command.set_defaults(run=build)
    command = commands.add_parser("cells", help="print the names of the cells the tool draws")
    command.set_defaults(run=cells)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
