import math
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np

from swathsizer import tables
from swathsizer.kit import DEVICES, KitError

DATA = Path(__file__).resolve().parents[1] / "data" / "sky130"


class OperatingError(KitError):
    pass


class Point(NamedTuple):
    """Small-signal figures of a device at a drain current per square, from the characterisation tables.
    Charge derivatives are per um2 of gate, cXY of charge X by voltage Y, with the body held."""
    vgs: float
    gm_id: float
    gds_id: float
    gmbs_id: float
    inversion: float
    cgg_per_um2: float
    cgd_per_um2: float
    cgs_per_um2: float
    cdg_per_um2: float
    cdd_per_um2: float
    cds_per_um2: float
    csg_per_um2: float
    csd_per_um2: float
    css_per_um2: float


@lru_cache(maxsize=None)
def table(device, corner, folder=DATA):
    if device not in DEVICES:
        raise OperatingError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return tables.read_table(tables.table_path(folder, device, corner))


def segments_of(length):
    """A device of this total length as the tables characterise it: one segment, or a stack of 20 um ones."""
    if length <= tables.LENGTHS[-1] + 1e-9:
        return length, 1
    for segment, count in tables.STACKS:
        if math.isclose(length, segment * count, rel_tol=1e-9):
            return segment, count
    raise OperatingError(f"L = {length:g} um is longer than 20 um and not a stack the tables hold")


@lru_cache(maxsize=None)
def _columns(device, corner, length, segments, drain, folder):
    frame = table(device, corner, folder)
    at = frame[(frame["l_um"] == length) & (frame["segments"] == segments) & (frame["vds_v"] == drain)]
    return np.log(at["id_per_square_a"].to_numpy()), [at[column].to_numpy() for column in tables.VALUES]


@lru_cache(maxsize=None)
def _drains(device, corner, length, segments, folder):
    frame = table(device, corner, folder)
    return sorted(set(frame[(frame["l_um"] == length) & (frame["segments"] == segments)]["vds_v"]))


def _at_length(device, corner, folder, length, segments, vds, density):
    drains = _drains(device, corner, length, segments, folder)
    if not drains:
        raise OperatingError(f"the tables hold no L = {length:g} um")
    if not drains[0] <= vds <= drains[-1]:
        raise OperatingError(f"V_DS = {vds:g} V is outside the tables' {drains[0]:g} to {drains[-1]:g} V")
    upper = next(index for index, value in enumerate(drains) if value >= vds)
    lower = max(upper - 1, 0)
    picked = []
    for drain in (drains[lower], drains[upper]):
        logs, columns = _columns(device, corner, length, segments, drain, folder)
        if not logs[0] <= math.log(density) <= logs[-1]:
            raise OperatingError(
                f"{density:.3g} A per square is outside the tables' {math.exp(logs[0]):.3g} to {math.exp(logs[-1]):.3g} A "
                f"at L = {length:g} um, V_DS = {drain:g} V"
            )
        picked.append(np.array([np.interp(math.log(density), logs, column) for column in columns]))
    if drains[upper] == drains[lower]:
        return picked[0]
    share = (vds - drains[lower]) / (drains[upper] - drains[lower])
    return picked[0] + share * (picked[1] - picked[0])


def tabled_lengths():
    """Every total length the tables hold, with its segment count, shortest first."""
    return sorted([(length, 1) for length in tables.LENGTHS]
                  + [(segment * count, count) for segment, count in tables.STACKS])


def bracket(length):
    """The tabled lengths on either side of a total length L in um, and the share of the way from the
    first to the second in log L. A chain of shorter segments between two tabled stacks is read between
    them."""
    lengths = tabled_lengths()
    if not lengths[0][0] - 1e-12 <= length <= lengths[-1][0] + 1e-9:
        raise OperatingError(f"L = {length:g} um is outside the tables' {lengths[0][0]:g} to {lengths[-1][0]:g} um")
    for tabled in lengths:
        if math.isclose(length, tabled[0], rel_tol=1e-9):
            return tabled, tabled, 0.0
    upper = next(index for index, tabled in enumerate(lengths) if tabled[0] > length)
    lower, upper = lengths[upper - 1], lengths[upper]
    return lower, upper, math.log(length / lower[0]) / math.log(upper[0] / lower[0])


@lru_cache(maxsize=1_000_000)
def point(device, corner, length, vds, density, folder=DATA):
    """Figures of a device of total length L in um at V_DS in V and a drain current per square in A,
    interpolated in log L between the tabled lengths, linearly in V_DS and in log density."""
    if not density > 0:
        raise OperatingError(f"current per square {density!r} must be positive")
    table(device, corner, folder)
    lower, upper, share = bracket(length)
    first = _at_length(device, corner, folder, lower[0], lower[1], vds, density)
    if lower == upper:
        values = first
    else:
        second = _at_length(device, corner, folder, upper[0], upper[1], vds, density)
        values = first + share * (second - first)
    return Point(*(float(value) for value in values))


@lru_cache(maxsize=100_000)
def density_range(device, corner, length, vds, folder=DATA):
    """The currents per square that every table row around L and V_DS holds."""
    frame = table(device, corner, folder)
    lower, upper, _ = bracket(length)
    drains = sorted(set(frame["vds_v"]))
    if not drains[0] <= vds <= drains[-1]:
        raise OperatingError(f"V_DS = {vds:g} V is outside the tables' {drains[0]:g} to {drains[-1]:g} V")
    index = next(index for index, value in enumerate(drains) if value >= vds)
    near_drains = {drains[max(index - 1, 0)], drains[index]}
    lows, highs = [], []
    for tabled, count in {lower, upper}:
        rows = frame[(frame["l_um"] == tabled) & (frame["segments"] == count) & frame["vds_v"].isin(near_drains)]
        for _, group in rows.groupby("vds_v"):
            lows.append(group["id_per_square_a"].min())
            highs.append(group["id_per_square_a"].max())
    return max(lows), min(highs)


@lru_cache(maxsize=100_000)
def density_at_vgs(device, corner, length, vds, vgs, folder=DATA):
    """The current per square at which a device of total length L has this V_GS, by bisection in log density."""
    low, high = density_range(device, corner, length, vds, folder)
    if not point(device, corner, length, vds, low, folder).vgs <= vgs <= point(device, corner, length, vds, high, folder).vgs:
        raise OperatingError(f"V_GS = {vgs:g} V is outside the tables at L = {length:g} um and V_DS = {vds:g} V")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if point(device, corner, length, vds, middle, folder).vgs < vgs:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def stack_share(device, corner, segment, series, vds, density, folder=DATA):
    """Current of a chain of series segments over its geometric share (W / (series L)), with its gate at
    the V_GS of one segment at this current per square. The upper segments' sources sit off the rail,
    so a PMOS chain of two reads 3 to 4 % low."""
    if series == 1:
        return 1.0
    vgs = point(device, corner, segment, vds, density, folder).vgs
    return density_at_vgs(device, corner, segment * series, vds, vgs, folder) / density
