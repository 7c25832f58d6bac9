# Shared test fixtures

import pytest

from spandiff.rules import load_rules
from spandiff.template import load_template
from tests.study_driver import copy_cases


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


@pytest.fixture
def fake(tmp_path, pdk, monkeypatch, request):
    """A copy of the output cases of a study driver test module (its CASES), read by the stand-in ngspice."""
    return copy_cases(request.module.CASES, tmp_path, pdk, monkeypatch)
