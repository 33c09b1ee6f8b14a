import json
from pathlib import Path

from .. import devices
from . import capacitors

GENERATED = "jester_column/sizing (jester-column build) from the specification and the kit's model files; do not edit"


def size(spec, kit="sky130A"):
    mims = {corner: devices.mim(kit=kit, corner=corner) for corner in ("nom", "high", "low")}
    return {"cap_pair": capacitors.as_json(capacitors.size_cap_pair(spec, mims))}


def write(result, out="design/sizing.json"):
    body = json.dumps(result, indent=2, sort_keys=False)
    text = '{"generated_by": ' + json.dumps(GENERATED) + ",\n" + body[2:]
    json.loads(text)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text + "\n")
    return out
