import math
from functools import lru_cache

import numpy as np

from swathsizer import tables
from swathsizer.operating import DATA, OperatingError, density_range, point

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
    from swathsizer.operating import table
    return tuple(sorted(set(table(device, corner, folder)["vds_v"])))


def _at(device, corner, length, vds, vgs, folder=DATA):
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


def figures(device, corner, length, vgs, vds, folder=DATA):
    """Current per square, C_gg and C_dg per um2 of a device of total length L at V_GS and V_DS, each a
    number or an array; linear in V_DS between the tabled drain voltages, which bound it."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.broadcast_to(np.asarray(vds, dtype=float), vgs.shape)
    tabled = drains(device, corner, folder)
    vds = np.clip(vds, tabled[0], tabled[-1])
    values = np.zeros((3,) + vgs.shape)
    done = np.zeros(vgs.shape, dtype=bool)
    for lower, upper in zip(tabled[:-1], tabled[1:]):
        inside = (vds >= lower) & (vds <= upper) & ~done
        if not np.any(inside):
            continue
        share = (vds[inside] - lower) / (upper - lower)
        first = np.array(_at(device, corner, length, lower, vgs[inside], folder))
        second = np.array(_at(device, corner, length, upper, vgs[inside], folder))
        values[:, inside] = first + share * (second - first)
        done |= inside
    return values[0], values[1], values[2]


def total_length(group):
    return group["l"] * group.get("series", 1)


def squares(group):
    return group.get("fingers", 1) * group["w"] / total_length(group)


def current(group, corner, vgs, vds):
    """Drain current in A of a group's fingers at V_GS and V_DS, magnitudes for a PMOS group."""
    density, _, _ = figures(group["device"], corner, total_length(group), vgs, vds)
    return density * squares(group)


def area(group):
    return group.get("fingers", 1) * group["w"] * total_length(group)


def gate_capacitance(group, corner, vgs, vds):
    """Gate capacitance in F of a group's fingers at V_GS and V_DS."""
    _, per_area, _ = figures(group["device"], corner, total_length(group), vgs, vds)
    return per_area * 1e-15 * area(group)


def diode_capacitance(group, corner, vgs):
    """Capacitance in F of the node of a diode-connected group, gate and drain together: C_gg + C_dg,
    since its drain charge falls as the gate rises."""
    _, cgg, cdg = figures(group["device"], corner, total_length(group), vgs, vgs)
    return (cgg + cdg) * 1e-15 * area(group)


def gate_voltage(group, corner, current_a, vds):
    """V_GS at which a group carries a current, by bisection on the curve."""
    low, high = 0.0, 1.8
    if not current(group, corner, high, vds) >= current_a:
        raise OperatingError(f"{group['device']} W/L = {group['w']:g}/{total_length(group):g} um cannot carry "
                             f"{current_a:.3g} A with V_GS = {high:g} V at {corner}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if current(group, corner, middle, vds) < current_a:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def transconductance(group, corner, vgs, vds, step=1e-4):
    return float((current(group, corner, vgs + step, vds) - current(group, corner, vgs - step, vds)) / (2 * step))
