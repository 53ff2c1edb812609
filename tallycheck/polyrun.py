"""Poly runs of a drawn cell."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from tallycheck import config

POLY = (66, 20)
LICON = (66, 44)
DIFF = (65, 20)
TAP = (65, 44)

# path search step, the manufacturing grid
STEP_NM = 5

LIMIT_LINE = re.compile(r"^\s*(?:variable|set)\s+(?:::)?(?:tc::)?poly_run\b(.*)$", re.MULTILINE)
LENGTH = re.compile(r"\d+(?:\.\d*)?|\.\d+")


class PolyRunError(config.ConfigError):
    pass


@dataclass
class Piece:
    box: tuple
    run_nm: int | None
    far: tuple | None

    @property
    def run(self):
        return None if self.run_nm is None else self.run_nm / 1000

    def extent(self):
        x1, y1, x2, y2 = self.box
        return f"({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f})"


def run_limit(path=None):
    """The poly_run limit of the layout procedures, um."""
    path = Path(path) if path else config.root() / "layout" / "tc.tcl"
    if not path.is_file():
        raise PolyRunError(f"{path}: layout procedures not found")
    values = LIMIT_LINE.findall(path.read_text())
    if len(values) != 1:
        raise PolyRunError(f"{path}: poly_run is stated {len(values)} times, not once")
    value = values[0].split(";")[0].strip()
    if not LENGTH.fullmatch(value) or float(value) == 0:
        raise PolyRunError(f"{path}: poly_run '{value}' is not a length in um")
    return float(value)


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise PolyRunError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PolyRunError(f"{path}: not readable as GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PolyRunError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    # Copy each layer of the top cell out flat, because a region made on the
    # layout reads it again later and the layout is gone by then
    regions = {}
    for key in (POLY, LICON, DIFF, TAP):
        regions[key] = db.Region()
        index = layout.find_layer(*key)
        if index is not None:
            regions[key].insert(top.begin_shapes_rec(index))
    if regions[POLY].is_empty():
        raise PolyRunError(f"{path}: {top.name} has no poly")
    if not regions[POLY].non_rectilinear().is_empty():
        raise PolyRunError(f"{path}: {top.name} has poly that is not rectilinear")
    return top.name, layout.dbu, regions


def measure(path):
    """Every poly piece of the GDS, with its longest path to a poly contact."""
    name, dbu, regions = read_layers(path)
    step = STEP_NM * 1e-3 / dbu
    if abs(step - round(step)) > 1e-9:
        raise PolyRunError(f"{path}: database unit {dbu} um does not divide the {STEP_NM} nm grid")
    step = round(step)

    # Keep the licon inside poly and clear of diff and tap, and poly that
    # meets only at a corner apart, since it is no connection
    poly = regions[POLY].merged(True, 0)
    contacts = regions[LICON].inside(poly).not_interacting(regions[DIFF] + regions[TAP])

    off_grid = (poly + contacts).grid_check(step, step)
    if not off_grid.is_empty():
        raise PolyRunError(f"{path}: {name} has poly or licon off the {STEP_NM} nm grid, "
                           f"within {off_grid.bbox().to_dtype(dbu)} um")

    pieces = []
    for polygon in poly.each():
        piece = db.Region(polygon)
        box = polygon.bbox()
        inside = raster(piece, box, step)
        steps = path_steps(inside, raster(contacts.inside(piece), box, step))
        box_um = tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
        if (steps[corners(inside)] < 0).any():
            pieces.append(Piece(box_um, None, None))
            continue
        row, column = np.unravel_index(np.argmax(steps), steps.shape)
        far = (round(float(box_um[0] + column * STEP_NM * 1e-3), 3),
               round(float(box_um[1] + row * STEP_NM * 1e-3), 3))
        pieces.append(Piece(box_um, int(steps[row, column]) * STEP_NM, far))
    return name, pieces


def raster(region, box, step):
    """A grid of the box at the given step, set where the region lies."""
    grid = np.zeros((box.height() // step, box.width() // step), dtype=bool)
    for trapezoid in region.decompose_trapezoids_to_region().each():
        part = trapezoid.bbox()
        grid[(part.bottom - box.bottom) // step:(part.top - box.bottom) // step,
             (part.left - box.left) // step:(part.right - box.left) // step] = True
    return grid


def corners(grid):
    """The corners of a grid's cells, set where any cell that meets the corner is set."""
    padded = np.pad(grid, 1)
    return padded[:-1, :-1] | padded[:-1, 1:] | padded[1:, :-1] | padded[1:, 1:]


def path_steps(inside, sources):
    """Steps from each cell corner of inside to the nearest corner of sources, -1 where none is reached.

    Paths run along cell edges, so they may follow the outline of inside and
    turn exactly at its corners. Only corners are measured, so a run that
    peaks between two of them reads up to one step short.
    """
    padded = np.pad(inside, 1)
    columns = inside.shape[1] + 1
    right = (padded[:-1, 1:] | padded[1:, 1:]).ravel()
    up = (padded[1:, :-1] | padded[1:, 1:]).ravel()
    steps = np.full(right.size, -1, dtype=np.int32)
    front = np.flatnonzero((corners(sources) & corners(inside)).ravel())
    steps[front] = 0
    count = 0

    # Grow the reached corners an edge at a time
    while front.size:
        count += 1
        near = np.concatenate([
            front[right[front]] + 1,
            front[right[front - 1]] - 1,
            front[up[front]] + columns,
            front[up[front - columns]] - columns,
        ])
        near = np.unique(near[steps[near] < 0])
        steps[near] = count
        front = near
    return steps.reshape(inside.shape[0] + 1, columns)


def check(path, limit):
    """The cell's longest poly run and a line for each piece past the limit or without a contact."""
    name, pieces = measure(path)
    limit_nm = round(limit * 1000)
    problems = []
    for piece in pieces:
        if piece.run_nm is None:
            problems.append(f"{name}: poly piece {piece.extent()} um reaches no poly contact")
        elif piece.run_nm > limit_nm:
            problems.append(f"{name}: poly piece {piece.extent()} um runs {piece.run:.3f} um from "
                            f"({piece.far[0]:.3f}, {piece.far[1]:.3f}) to its nearest poly contact, "
                            f"more than {limit:.2f}")
    contacted = [piece for piece in pieces if piece.run_nm is not None]
    longest = max(contacted, key=lambda piece: piece.run_nm, default=None)
    return longest, problems
