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
    """A copy of the output cases of a study driver test module (its CASES), read by the stand-in ngspice.
    Each runner of the module's RUNNERS takes a stand-in for the extracted sg13g2_buf_1 that its runs
    include, so that the tests need nothing that `signoff extract` leaves in build/."""
    stand_in = tmp_path / "extracted" / "sg13g2_buf_1.spice"
    stand_in.parent.mkdir()
    stand_in.write_text("* stand-in for the extracted sg13g2_buf_1; the stand-in ngspice reads no netlist\n"
                        ".subckt sg13g2_buf_1 A X VDD VSS\n.ends\n")
    for runner in getattr(request.module, "RUNNERS", ()):
        monkeypatch.setattr(runner, "REFERENCE", stand_in)
    return copy_cases(request.module.CASES, tmp_path, pdk, monkeypatch)
