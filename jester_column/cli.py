import argparse
import sys
from pathlib import Path

from . import derive, predict, sizing, spec
from . import logic
from .benches import comparator as decision, cosim, level_shifter as shifter, offset, sampling, tree_offset
from .cells import CELLS
from .devices import DeviceError
from .sizing.cap_pair import SizingError


# DERIVATION

DERIVATION_INPUTS = {"bits": "converter", "ladder_bits": "converter", "c1_units": "cap_pair", "c2_units": "cap_pair"}


def write_derivation(specification, path):
    parameters = {name: getattr(getattr(specification, table), name) for name, table in DERIVATION_INPUTS.items()}
    try:
        return derive.write(path, **parameters)
    except derive.DerivationError as error:
        table = DERIVATION_INPUTS.get(error.key)
        key = f"{table}." if table else ""
        raise spec.SpecError(f"{specification.inputs_path}: {key}{error}") from None


# BUILD

def write_views(specification, result, out, derivation):
    sizing_path = sizing.write(result, out / "design/sizing.json")
    written = [derivation, sizing_path]
    for cell in CELLS:
        written.append(cell.schematic.write(sizing_path, out / f"cells/{cell.name}.spice"))
        written.append(cell.layout.write(sizing_path, out / f"layout/{cell.name}.tcl"))
    # The comparator's benches drive VCM, VB and VC at the sized levels, and the sampling bench the sized
    # timing and pixel charge, so their decks are views of the sizing.
    if "comparator" in result:
        written.append(offset.write_deck(out / offset.DECK, sizing_path, specification))
        written.append(decision.write_deck(out / decision.DECK, sizing_path))
    if "sample_switch" in result:
        written.append(sampling.write_deck(out / sampling.DECK, sizing_path, specification))
        written.append(tree_offset.write_deck(out / tree_offset.DECK, sizing_path, specification))
    if "level_shifter" in result:
        written.append(shifter.write_deck(out / shifter.DECK, sizing_path, specification))
        written.append(cosim.write_deck(out / cosim.DECK, sizing_path, specification))
    written.append(logic.write(specification, sizing_path, out / logic.PARAMETERS))
    return written


def build(arguments):
    # A generator refuses an input it cannot draw with a ValueError or KeyError, and a full
    # disk or a file in place of a folder gives an OSError. Each ends the build in one line.
    try:
        specification = spec.load(arguments.limits, arguments.inputs)
        out = Path(arguments.out)
        # The derivation comes first: it refuses inputs that give no V5, which every later stage reads.
        derivation = write_derivation(specification, out / "doc/derivation.md")
        result = sizing.size(specification, kit=arguments.kit)
        written = write_views(specification, result, out, derivation)
        written.append(predict.write(out / "design/sizing.json", out / "design/predictions.json", kit=arguments.kit,
                                     spec=specification))
    except (spec.SpecError, DeviceError, SizingError, predict.PredictionError, offset.OffsetError,
            decision.ComparatorError, sampling.SamplingBenchError, shifter.ShifterBenchError, cosim.CosimError, ValueError, KeyError, OSError) as error:
        message = f"no key {error}" if isinstance(error, KeyError) else str(error)
        print(f"jester-column: {message}".replace("\n", " "), file=sys.stderr)
        return 1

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
