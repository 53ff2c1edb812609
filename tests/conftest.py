"""Shared test helpers."""

from contextlib import contextmanager
from pathlib import Path

import pytest

from tallycheck import config

ROOT = Path(__file__).resolve().parents[1]


@contextmanager
def project_build(build):
    """Run the steps on the project's sources with a build folder of the test's own."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TALLYCHECK_ROOT", str(ROOT))
        patch.setattr(config, "build_dir", lambda: build)
        yield
