import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))


@pytest.fixture
def figures():
    """Return a reader of the lines that a script prints as name = number."""

    def read(text):
        values = {}
        for line in text.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                values[name] = float(value)
        return values

    return read
