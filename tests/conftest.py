# Shared test fixtures

import pytest


@pytest.fixture
def pdk(tmp_path):
    """A kit root that holds only the ngspice .spiceinit, for runs with a stand-in ngspice."""
    root = tmp_path / "pdk"
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    return root
