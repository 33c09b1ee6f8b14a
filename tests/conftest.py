import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizing():
    """The committed sizing, design/sizing.json."""
    return json.loads((ROOT / "design" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def sizes(sizing):
    return {name: entry["value"] for name, entry in sizing["cap_pair"]["sizes"].items()}
