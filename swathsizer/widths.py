import math
import time
from functools import lru_cache
from pathlib import Path

import numpy as np

from swathsizer import tables
from swathsizer.kit import DEVICES, model_library, polarity
from swathsizer.ngspice import Run, simulate_all
from swathsizer.operating import DATA

# The g_m/I_D tables are swept at one width. A device of another width sits at another V_GS for the same
# current per square, from the kit's width bins and its narrow-width terms, so this sweep reads that
# shift with each device diode-connected.

# SWEEP PLAN
# The kit's bins meet at 0.55, 1, 3, 5 and 7 um. Within a bin V_GS bends with W, most in the narrowest
# bins, so the points lie closest there. At ss and ff the bins no longer meet, and V_GS steps by up to
# 35 mV at 0.55 um, so each bin also ends on its last width on the 5 nm grid.
WIDTHS = (
    0.42, 0.45, 0.48, 0.51, 0.53, 0.545, 0.55, 0.6, 0.65, 0.7, 0.77, 0.84, 0.92, 0.995, 1.0, 1.2, 1.4, 1.68,
    2.0, 2.4, 2.995, 3.0, 3.5, 4.0, 4.5, 4.995, 5.0, 5.5, 6.0, 6.995, 7.0, 8.5, 10.0, 12.0, 15.0, 20.0, 28.0,
    40.0,
)
# Five points a decade of drain current per square, 1 nA to 400 uA, as the tables' grid. The sizing's
# mirrors reach 1.25 nA (0.1 uA through 40/0.5 um) and 290 uA (2 uA through 0.42/60 um).
DENSITY_EXPONENTS = range(-45, -16)
# The kit's nfet_01v8 has no operating point at all at ss with W = 0.42 um and a segment of 19.9 to
# 20.1 um, not even at V_GS = 0, and one such device stops the whole run. Those are left out, as
# (device, process, width, segment length).
UNSOLVABLE = (("nfet_01v8", "ss", 0.42, 20.0),)
COLUMNS = ("l_um", "segments", "w_um", "id_per_square_a", "vgs_v", "vgs_shift_v")
FORMATS = {"l_um": "{:g}", "segments": "{:d}", "w_um": "{:g}", "id_per_square_a": "{:.6g}"}
GENERATED = tables.GENERATED
TRAILER = "# end of table, {} rows"
SECTION = "[widths]"
# Interpolated shifts are read within this fraction past the swept ends, for rounding in W and L.
EDGE = 1e-6


class WidthError(tables.TableError):
    pass


def density_grid():
    return np.array([10 ** (exponent / 5) for exponent in DENSITY_EXPONENTS])


def width_path(folder, device, corner_name):
    return Path(folder) / f"width_{device}_{corner_name}.csv"


def node(swept, width):
    return f"n{swept.tag}w{width:g}".replace(".", "p")


def solvable(device, corner, swept, width):
    return (device, corner.process, width, swept.length) not in UNSOLVABLE


# DECK

def width_run(device, corner, devices, widths=WIDTHS, exponents=DENSITY_EXPONENTS):
    """One deck of every length and width of one device at one corner, each a diode-connected stack fed
    from a current source of its own. A DC sweep of one voltage steps every source through the grid of
    currents per square together, so each step is the operating point of every stack at one density.

    PMOS runs with its source and body at 0 and its gate and drain below, as the g_m/I_D sweep does, so
    every magnitude reads as the NMOS one."""
    sign = polarity(device)
    lines = [
        f"* {device} widths at {corner.name}, written by swathsizer characterise",
        f".lib {model_library()} {corner.process}",
        f".temp {corner.temp:g}",
        f".option gmin={tables.GMIN:g}",
        # the exponent of ten, in fifths, of the current per square
        "vexponent exponent 0 0",
    ]
    vectors = ["v(exponent)"]
    for swept in devices:
        for width in widths:
            if not solvable(device, corner, swept, width):
                continue
            top = node(swept, width)
            scale = width / swept.total_length
            # A source from ground into the node lifts an NMOS diode, and a negative one draws the
            # current out of a PMOS diode's node, below ground.
            lines.append(f"b{top} 0 {top} i={sign * scale:.9g}*pow(10, v(exponent)/5)")
            lower = "0"
            for segment in range(1, swept.segments + 1):
                upper = top if segment == swept.segments else f"{top}_{segment}"
                # every body at 0, as in the g_m/I_D sweep
                lines.append(f"x{top}_{segment} {upper} {top} {lower} 0 sky130_fd_pr__{device} "
                             f"W={width:g} L={swept.length:g}")
                lower = upper
            vectors.append(f"v({top})")
    lines += [".save " + " ".join(vectors), f".dc vexponent {exponents[0]} {exponents[-1]} 1", ".end"]
    return Run(f"width_{device}_{corner.name}", "\n".join(lines) + "\n", tuple(vectors))


# TABLE FROM A SWEEP

def width_rows(device, corner, waves, devices, widths=WIDTHS, exponents=DENSITY_EXPONENTS):
    """Rows of one run: V_GS of each length, width and current per square, and its shift from the
    tables' own width at the same current per square. A point at which the device needs V_GS above the
    corner's vdd is left out, though the shifts of other widths at that current still count from it, and
    so is a device that the kit cannot solve."""
    if tables.WIDTH not in widths or not all(solvable(device, corner, swept, tables.WIDTH) for swept in devices):
        raise WidthError(f"the widths must include the tables' own {tables.WIDTH:g} um at every length")
    sign = polarity(device)
    steps = waves["v(exponent)"]
    if len(steps) != len(exponents) or not np.allclose(steps, list(exponents), rtol=0, atol=1e-9):
        raise WidthError(f"{device} at {corner.name}: the sweep did not step through the grid of currents")
    densities = [10 ** (exponent / 5) for exponent in exponents]
    rows = []
    for swept in devices:
        gates = {width: sign * waves[f"v({node(swept, width)})"] for width in widths
                 if solvable(device, corner, swept, width)}
        for step, density in enumerate(densities):
            for width in gates:
                if gates[width][step] > corner.vdd:
                    continue
                rows.append({"l_um": swept.total_length, "segments": swept.segments, "w_um": width,
                             "id_per_square_a": density, "vgs_v": gates[width][step],
                             "vgs_shift_v": gates[width][step] - gates[tables.WIDTH][step]})
    return rows


# WRITING AND READING

def header(device, corner):
    return (f"{GENERATED} ({device} widths at corner {corner.name}: {corner.process}, {corner.temp:g} C; "
            f"V_GS of a diode-connected device and its shift from W = {tables.WIDTH:g} um at the same current "
            f"per square; points that need V_GS above {corner.vdd:g} V left out; PMOS figures are "
            "magnitudes); do not edit")


def write_width_table(path, device, corner, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = [",".join(FORMATS.get(name, tables.SIGNIFICANT).format(row[name]) for name in COLUMNS) for row in rows]
    lines = [header(device, corner), ",".join(COLUMNS), *body, TRAILER.format(len(rows))]
    temporary = path.with_suffix(".partial")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return path


def read_width_table(path):
    """A width table as a DataFrame, after checking its first line, its columns, its trailer, every value,
    that no point comes twice and that the shift at the tables' own width is 0."""
    frame = tables.read_rows(path, COLUMNS, WidthError, "width table")
    if frame.duplicated(["l_um", "w_um", "id_per_square_a"]).any():
        raise WidthError(f"{path}: a length, width and current per square comes twice")
    if frame.groupby("l_um")["segments"].nunique().max() > 1:
        raise WidthError(f"{path}: a total length comes with two segment counts")
    if tables.WIDTH not in set(frame["w_um"]):
        raise WidthError(f"{path}: no rows at the tables' own width, {tables.WIDTH:g} um")
    if not np.all(frame.loc[frame["w_um"] == tables.WIDTH, "vgs_shift_v"] == 0):
        raise WidthError(f"{path}: a shift at the tables' own width is not 0")
    return frame


# LOOKUP

@lru_cache(maxsize=None)
def _grid(device, corner, folder):
    """Log widths, log densities, the tabled total lengths, and the shifts as a length by width by
    density array, NaN where a point is left out."""
    if device not in DEVICES:
        raise WidthError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    frame = read_width_table(width_path(folder, device, corner))
    lengths = sorted(set(frame["l_um"]))
    widths = sorted(set(frame["w_um"]))
    densities = sorted(set(frame["id_per_square_a"]))
    shifts = np.full((len(lengths), len(widths), len(densities)), np.nan)
    shifts[np.searchsorted(lengths, frame["l_um"]), np.searchsorted(widths, frame["w_um"]),
           np.searchsorted(densities, frame["id_per_square_a"])] = frame["vgs_shift_v"].to_numpy()
    return np.log(widths), np.log(densities), lengths, shifts


def _bracket(axis, value, what):
    """Index of the lower point and the share of the way to the next, on a rising axis."""
    if not axis[0] - EDGE <= value <= axis[-1] + EDGE:
        raise WidthError(f"{what} is outside the width tables")
    value = min(max(value, axis[0]), axis[-1])
    upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
    return upper - 1, (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])


def vgs_shift(device, corner, length, width, density, folder=DATA):
    """V_GS of a diode-connected device of finger width W and total length L in um, at a drain current
    per square in A, less that of the tables' own width at the same current per square, in V. The corner
    is a name such as tt_27. Interpolated in log L, log W and log density. A point outside the sweep
    fails, and so does one read from a tabled point that was left out."""
    if not (width > 0 and length > 0 and density > 0):
        raise WidthError(f"W = {width!r} um, L = {length!r} um and {density!r} A per square must be positive")
    folder = Path(folder)
    log_widths, log_densities, lengths, shifts = _grid(device, corner, folder)
    where = f"{device} at {corner}, W = {width:g} um, L = {length:g} um, {density:.3g} A per square"
    picks = [_bracket(np.log(lengths), math.log(length), where),
             _bracket(log_widths, math.log(width), where),
             _bracket(log_densities, math.log(density), where)]
    value = 0.0
    for offsets in np.ndindex(2, 2, 2):
        weight = math.prod(share if offset else 1 - share for offset, (_, share) in zip(offsets, picks))
        if weight == 0:
            continue
        shift = shifts[tuple(index + offset for offset, (index, _) in zip(offsets, picks))]
        if np.isnan(shift):
            raise WidthError(f"{where}: a tabled point next to it is left out, as it needs V_GS above vdd "
                             "or the kit has no operating point there")
        value += weight * shift
    return float(value)


# THE WHOLE RUN

def characterise(corners, out, work, lengths=tables.LENGTHS, stacks=tables.STACKS, jobs=None, devices=DEVICES):
    """Sweeps every device at every corner over the widths and writes one width table per device and
    corner. Returns the paths and the wall time."""
    swept = tables.swept_devices(lengths, stacks)
    plan = [(device, corner) for corner in corners for device in devices]
    runs = [width_run(device, corner, swept) for device, corner in plan]
    started = time.monotonic()
    results = simulate_all(runs, work, jobs, label="widths")
    # every table built before any is written
    built = []
    for (device, corner), run in zip(plan, runs):
        built.append((device, corner, width_rows(device, corner, results[run.name], swept)))
    paths = [write_width_table(width_path(out, device, corner.name), device, corner, rows)
             for device, corner, rows in built]
    return paths, time.monotonic() - started


# MANIFEST

def manifest_section(command, corners, lengths, stacks, wall_seconds, jobs):
    """The manifest's table of what the width tables were swept over."""
    def numbers(values):
        return "[" + ", ".join(f"{value:g}" for value in values) + "]"

    grid = density_grid()
    return [
        SECTION,
        f"command = {command!r}".replace("'", '"'),
        f"reference_width_um = {tables.WIDTH:g}",
        f"widths_um = {numbers(WIDTHS)}",
        f"lengths_um = {numbers(lengths)}",
        "stacks = [" + ", ".join(f"{{ segment_um = {length:g}, segments = {count} }}" for length, count in stacks) + "]",
        "density_per_decade = 5",
        f"least_density_a = {grid[0]:.3g}",
        f"greatest_density_a = {grid[-1]:.3g}",
        "# A point at which the device needs V_GS above the corner's vdd is left out, and so is each of these.",
        "unsolvable = [" + ", ".join(f'{{ device = "{device}", process = "{process}", w_um = {width:g}, segment_um = {length:g} }}'
                                     for device, process, width, length in UNSOLVABLE) + "]",
        "corners = [" + ", ".join(f'"{corner.name}"' for corner in corners) + "]",
        f"wall_seconds = {wall_seconds:.0f}",
        f"jobs = {jobs}",
    ]


def write_manifest_section(folder, lines):
    """Puts the width section at the end of the manifest in place of any earlier one, keeping the g_m/I_D
    sweep's keys above it."""
    path = Path(folder) / tables.MANIFEST
    kept = path.read_text().splitlines() if path.is_file() else [f"{GENERATED}; do not edit"]
    if SECTION in kept:
        kept = kept[:kept.index(SECTION)]
    while kept and not kept[-1]:
        kept.pop()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept + [""] + lines) + "\n")
    return path
