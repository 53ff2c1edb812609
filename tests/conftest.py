"""Shared test helpers."""

import shutil
from contextlib import contextmanager
from pathlib import Path

import pytest

from tallycheck import config, template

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


def require_magic():
    assert shutil.which("magic"), "magic is not on PATH"


def template_build(tmp_path_factory):
    """A build folder of the test's own holding the row template, to draw the project's cells into."""
    require_magic()
    build = tmp_path_factory.mktemp("build")
    with project_build(build):
        template.write_template(output=build / "template.tcl")
    return build


def layout_root(tmp_path, cell, script):
    """A project root of the test's own with the layout procedures, one cell script and the row template."""
    root = tmp_path / "root"
    (root / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "tc.tcl", root / "layout")
    (root / "layout" / f"{cell}.tcl").write_text(script)
    build = root / "build"
    build.mkdir()
    template.write_template(output=build / "template.tcl")
    return root, build
