import argparse
import json
import os
import sys
from pathlib import Path

from .. import spec as specification


def write_deck(path, sizing_path, spec, plan, deck):
    """A deck that is a view of the sizing: plan(spec, sizing) read from sizing_path, deck(plan) at path."""
    spec = spec or specification.load()
    sizing = json.loads(Path(sizing_path).read_text())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(deck(plan(spec, sizing)))
    return path


def deck_command(name, write, errors):
    """The --deck command of a bench's module: writes its deck, or says why not in one line."""
    try:
        print(f"wrote {write()}")
    except (*errors, OSError, json.JSONDecodeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def read_run_log(folder, read, error, log="run.log"):
    """read applied to the text of the run's log in folder; a missing log raises error."""
    path = Path(folder) / log
    if not path.is_file():
        raise error(f"no {log} in {folder}")
    return read(path.read_text(errors="replace"))


def bench_main(name, argv, write, errors, post, prints=False):
    """A bench's command line: --deck writes the deck, and under signoff the post reads the run folder,
    refusing one it cannot read. With prints, the post's figures are printed for signoff; without, the
    deck prints them itself."""
    parser = argparse.ArgumentParser(prog=f"python3 -m jester_column.benches.{name}")
    parser.add_argument("--deck", action="store_true", help="write the deck")
    arguments = parser.parse_args(argv)
    if arguments.deck:
        return deck_command(name, write, errors)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = post(folder)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if prints:
        for figure, value in found.items():
            print(f"{figure} = {value}")
    return 0
