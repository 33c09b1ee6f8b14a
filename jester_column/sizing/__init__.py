import json
from pathlib import Path

from ..cells import CELLS

SIGNIFICANT = 9  # digits kept of a figure; the last bits of a sum differ from one machine to another

GENERATED = "jester_column/sizing (jester-column build) from the specification and the kit's model files; do not edit"


def size(spec, kit="sky130A"):
    """Sizes the cells in their listed order; each sizing sees the ones before it."""
    sized = {}
    for cell in CELLS:
        sized[cell.name] = cell.sizing.size(spec, kit=kit, sized=dict(sized))
    return sized


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{SIGNIFICANT}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def write(result, out="design/sizing.json"):
    body = json.dumps(rounded(result), indent=2, sort_keys=False)
    text = '{"generated_by": ' + json.dumps(GENERATED) + ",\n" + body[2:]
    json.loads(text)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text + "\n")
    return out
