"""MiM array floor plan."""

from __future__ import annotations

import math
from dataclasses import dataclass

from . import kit

# Plate-to-plate gap between units, rows and columns alike (capm.2b).  With the
# met3 enclosure of capm (capm.3) it also keeps every unrelated met3 1.34 um from
# a capm, as Magic's capm.11 asks.
PLATE_GAP = kit.rule("capm.2b")
PLATE_MARGIN = kit.rule("capm.3")
BUS_M3 = 0.5                 # channel met3 bus width

# Keep sides and pitches on 10 nm, so that half of one, the centre of a plate
# or of an even array, stays on the 5 nm grid.
SIDE_GRID = 2 * kit.GRID

# via3 arrays on a plate
VIA3 = kit.rule("via3.1_a")
VIA3_SPACE = kit.rule("via3.2")
VIA3_EDGE = 0.5              # kept this far inside the capm where the plate allows (capm.4 asks 0.14)
VIA3_COUNT = 5               # at most 5 x 5: the top plate carries no DC

# Keep five via3 a side on every unit.  Magic reads a via3 array over capm as
# one MiM contact and cuts a direct unit's via4 out of it; with three or four
# via3 a side the ring left is under 0.32 um (via3.1 + 2 via3.4) or gone, and
# the top plate opens.
MIN_SIDE = 2 * VIA3_EDGE + 5 * VIA3 + 4 * VIA3_SPACE


@dataclass(frozen=True)
class Pitch:
    a: float
    px: float
    py: float
    channel: float           # plate edge to plate edge across a channel

    @classmethod
    def for_unit(cls, a: float) -> "Pitch":
        plate = a + 2 * PLATE_MARGIN
        px = kit.snap_up(plate + PLATE_GAP, SIDE_GRID)
        py = kit.snap_up(plate + PLATE_GAP + BUS_M3 + PLATE_GAP, SIDE_GRID)
        return cls(a, px, py, kit.snap(py - plate))

    def span_of(self, long_side: float) -> int:
        """Columns a plate of capm length long_side needs."""
        return max(1, math.ceil((long_side + 2 * PLATE_MARGIN + PLATE_GAP) / self.px - 1e-9))


def cuts_that_fit(extent: float, size: float, space: float, edge: float, most: int) -> int:
    """How many cuts of size and space fit in extent, edge kept clear at both ends."""
    fit = math.floor((extent - 2 * edge + space) / (size + space) + 1e-9)
    return max(0, min(most, fit))
