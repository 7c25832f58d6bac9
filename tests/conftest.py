# Shared test fixtures

import pytest

from spandiff.rules import load_rules
from spandiff.template import load_template


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def template(rules):
    return load_template(rules=rules)


@pytest.fixture
def pdk(tmp_path):
    """A kit root that holds only the ngspice .spiceinit, for runs with a stand-in ngspice."""
    root = tmp_path / "pdk"
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    return root
