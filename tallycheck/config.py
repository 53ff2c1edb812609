"""Project paths and the cell list."""

import os
import tomllib
from pathlib import Path

CONFIG = Path("signoff/tallycheck.toml")


class ConfigError(Exception):
    pass


def workers_present():
    """The cores this process may run on, which a pinned CI job narrows."""
    return len(os.sched_getaffinity(0))


def root():
    return Path(os.environ.get("TALLYCHECK_ROOT", Path.cwd())).resolve()


def build_dir():
    return root() / "build"


def listed_cells():
    path = root() / CONFIG
    if not path.is_file():
        raise ConfigError(f"{path}: sign-off configuration not found")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise ConfigError(f"{path}: library.cells is missing or empty")
    return list(cells)


def pick_cells(names):
    cells = listed_cells()
    if not names:
        return cells
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise ConfigError(f"not a listed cell: {' '.join(unknown)}")
    return list(names)
