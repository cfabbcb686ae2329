# ----------------------------------------------------------------------------
# conftest.py  shared fixtures for the unit tests
# ----------------------------------------------------------------------------

import copy
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tech import layers, rules, template  # noqa: E402


# --- values read from the PDK ------------------------------------------------

@pytest.fixture(scope="session")
def kit_rules():
    return rules.load()


@pytest.fixture(scope="session")
def kit_pitches():
    return template.lef_pitches()


@pytest.fixture(scope="session")
def kit_layers():
    return layers.load()


@pytest.fixture(scope="session")
def slice_template():
    return template.load()


# --- template values ---------------------------------------------------------

@pytest.fixture(scope="session")
def template_values():
    with open(template.TABLE, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def values(template_values):
    return copy.deepcopy(template_values)


@pytest.fixture
def rule_copy(kit_rules):
    return dict(kit_rules)


@pytest.fixture
def pitches(kit_pitches):
    return dict(kit_pitches)


# --- a kit of our own under a temporary PDK_ROOT -----------------------------

@pytest.fixture
def fake_pdk(tmp_path):
    """Returns a writer of kits under tmp_path, which stands in for PDK_ROOT."""
    def write(name, files):
        kit = tmp_path / name
        kit.mkdir(parents=True, exist_ok=True)
        for relative, text in files.items():
            path = kit / relative
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        return kit
    return write
