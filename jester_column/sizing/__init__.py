import json
from pathlib import Path

from ..cells import CELLS

GENERATED = "jester_column/sizing (jester-column build) from the specification and the kit's model files; do not edit"


def size(spec, kit="sky130A"):
    return {cell.name: cell.sizing.size(spec, kit=kit) for cell in CELLS}


def write(result, out="design/sizing.json"):
    body = json.dumps(result, indent=2, sort_keys=False)
    text = '{"generated_by": ' + json.dumps(GENERATED) + ",\n" + body[2:]
    json.loads(text)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text + "\n")
    return out
