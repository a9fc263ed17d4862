import math
from functools import lru_cache

import numpy as np

from swathsizer.operating import DATA, OperatingError, density_range, point, table

# Points per decade of current per square on which a curve is read from the tables
PER_DECADE = 10


@lru_cache(maxsize=4096)
def _curve(device, corner, length, vds, folder=DATA):
    """V_GS, the log of the current per square, g_m/I_D and C_gg per um2 of a device of total length L
    at one tabled V_DS, over every current per square the tables hold there."""
    low, high = density_range(device, corner, length, vds, folder)
    count = max(2, int(math.ceil(PER_DECADE * math.log10(high / low))) + 1)
    densities = np.geomspace(low, high, count)
    figures = [point(device, corner, length, vds, float(density), folder) for density in densities]
    vgs = np.array([figure.vgs for figure in figures])
    if np.any(np.diff(vgs) <= 0):
        raise OperatingError(f"{device} at {corner}, L = {length:g} um: V_GS does not rise with the current")
    return (vgs, np.log(densities), np.array([figure.gm_id for figure in figures]),
            np.array([figure.cgg_per_um2 for figure in figures]), np.array([figure.cdg_per_um2 for figure in figures]))


def drains(device, corner, folder=DATA):
    return tuple(sorted(set(table(device, corner, folder)["vds_v"])))


def at(device, corner, length, vds, vgs, folder=DATA):
    """Current per square, C_gg and C_dg per um2 at each V_GS, at one tabled V_DS. Below the tables the
    current falls exponentially with the last g_m/I_D, above them it grows as the square of the overdrive."""
    gates, logs, gm_id, cgg, cdg = _curve(device, corner, length, vds, folder)
    vgs = np.asarray(vgs, dtype=float)
    log_density = np.interp(vgs, gates, logs)
    below = vgs < gates[0]
    log_density = np.where(below, logs[0] + gm_id[0] * (vgs - gates[0]), log_density)
    above = vgs > gates[-1]
    overdrive = 2 / gm_id[-1]
    grown = logs[-1] + 2 * np.log(np.maximum((vgs - gates[-1] + overdrive) / overdrive, 1.0))
    log_density = np.where(above, grown, log_density)
    return np.exp(log_density), np.interp(vgs, gates, cgg), np.interp(vgs, gates, cdg)


def total_length(group):
    return group["l"] * group.get("series", 1)


def squares(group):
    return group.get("fingers", 1) * group["w"] / total_length(group)


def area(group):
    return group.get("fingers", 1) * group["w"] * total_length(group)
