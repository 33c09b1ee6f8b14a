import json
from pathlib import Path

import pytest

from jester_column import sizing as sizing_package, spec

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizing():
    """The committed sizing, design/sizing.json."""
    return json.loads((ROOT / "design" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def sizes(sizing):
    return {name: entry["value"] for name, entry in sizing["cap_pair"]["sizes"].items()}


@pytest.fixture(scope="module")
def current_sizing():
    """The sizing of the current inputs, so a generator is tested before the committed views follow."""
    specification = spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)
    return json.loads(json.dumps(sizing_package.size(specification)))
