"""Shared test helpers."""

from contextlib import contextmanager
from pathlib import Path

import pytest

from tallycheck import config

ROOT = Path(__file__).resolve().parents[1]

# ports of every drawn cell, in the schematic's order
CELL_PORTS = {
    "tc_bdec3_1": "C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB".split(),
    "tc_and2b_1": "A_N B X VPWR VGND VPB VNB".split(),
}


@contextmanager
def project_build(build):
    """Run the steps on the project's sources with a build folder of the test's own."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TALLYCHECK_ROOT", str(ROOT))
        patch.setattr(config, "build_dir", lambda: build)
        yield
