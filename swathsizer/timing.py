import math
from typing import NamedTuple

from swathsizer.loop import VDD, area, bank_loop, branch_loop, gate_capacitance
from swathsizer.operating import density_at_vgs, density_range, point, stack_share

# Settling bands: the branch's output copy within 1 % of I_ref, a bank reference within 0.25 %
BRANCH_BAND = 0.01
BANK_BAND = 0.0025
# Inverter trip point and the comparator node's swing between its clamps, from the kick bench
TRIP = 0.65
CLAMP_SWING = 1.1
# The decision bench's overdrive on x + w, and the comparator copy's share of it
OVERDRIVE = 1 / 8
COPY_SHARE = 1 / 4


class Settling(NamedTuple):
    """A settling time in s, split into the slewing and the linear tail."""
    slew: float
    tail: float

    @property
    def total(self):
        return self.slew + self.tail


def gate_voltage(group, corner, current, vds):
    fingers = group.get("fingers", 1)
    length = group["l"] * group.get("series", 1)
    return point(group["device"], corner, length, vds, current / (fingers * group["w"] / length)).vgs


def line_settling(loop, step_voltage, slew_current, band_voltage):
    """A gate line behind R_z that must move by step_voltage. The OTA holds the input device's gate, and
    the line follows it through R_z at most at the OTA's slew current; once the drop on R_z is below
    R_z times that current, the line follows with R_z C_line."""
    linear = slew_current * loop.r_zero
    slewing = max(0.0, step_voltage - linear) * loop.c_line / slew_current
    start = min(step_voltage, linear)
    tail = loop.tail_s * math.log(start / band_voltage) if start > band_voltage else 0.0
    return Settling(slewing, tail)


def saturated_current(group, corner, vgs):
    """Drain current of a group's fingers in saturation at vgs, square-law past the tables' top row."""
    low, high = density_range(group["device"], corner, group["l"], 0.9)
    top = point(group["device"], corner, group["l"], 0.9, high)
    if vgs <= top.vgs:
        density = density_at_vgs(group["device"], corner, group["l"], 0.9, vgs)
    else:
        overdrive = 2 / top.gm_id
        density = high * ((vgs - top.vgs + overdrive) / overdrive) ** 2
    return density * group.get("fingers", 1) * group["w"] / group["l"]


# BRANCH

def branch_step(sizes, corner, before, after, iref=1e-6):
    """Settling of the branch's output copy after x + w steps from before to after, in units of I_ref."""
    branch = sizes["or_branch"]
    mirror = branch["mirror"]
    low = max(min(before, after), 0.01) * iref
    high = max(before, after) * iref
    final = max(after * iref, 0.01 * iref)
    loop = branch_loop(sizes, corner, final, iref)
    # the line's voltage step between the two currents, the floor standing in for zero
    step = gate_voltage(mirror, corner, high, 0.4) - gate_voltage(mirror, corner, low, 0.4)
    gm = loop.gm_input
    # Both OTA tails can flow through one side; the replica's current enters the OTA output and its
    # return takes it out again, so the output slews at both tails either way.
    slew = 2 * iref / 4
    settling = line_settling(loop, step, slew, BRANCH_BAND * iref / gm)
    # the loop itself settles in a few periods of its crossing
    return Settling(settling.slew, settling.tail + 2 / (2 * math.pi * loop.crossing_hz()))


def comparator_slew(sizes, corner, iref=1e-6):
    """Time for the comparator node to slew from a clamp to the inverter's trip on its overdrive."""
    branch = sizes["or_branch"]
    inverter_n, inverter_p = branch["inverter_n"], branch["inverter_p"]
    gates = 1e-15 * 5.5 * (area(inverter_n) + area(inverter_p))
    cascode = gate_capacitance(branch["copy_cascode"], corner, iref / 4, 0.4) / 3
    clamps = 1e-15 * 5.5 * (area(branch["clamp_n"]) + area(branch["clamp_p"])) / 3
    node = gates + cascode + clamps + 20e-15
    current = OVERDRIVE * COPY_SHARE * iref
    return node * (CLAMP_SWING / 2) / current


def comparator_threshold(sizes, corner, hysteresis=0.0, iref=1e-6):
    """Thresholds of s_a rising and falling, in units of I_ref: the reference's share over the copy's,
    with the chain's lost share at the corner, spread by the hysteresis."""
    branch, bank = sizes["or_branch"], sizes["or_refbank"]
    copy_share = branch["copies"]["fingers"] / branch["mirror"]["fingers"]
    references = branch["references"]
    unit = bank["unit"]
    unit_ratio = 2 * unit["w"] / (unit["l"] * unit.get("series", 1))
    reference_share = (references["w"] / (references["l"] * references.get("series", 1))) / unit_ratio
    density = iref / 2 / (unit["w"] / unit["l"])
    chained = references.get("series", 1) > unit.get("series", 1)
    stack = stack_share(unit["device"], corner, 20.0, 2, 0.6, density) if chained else 1.0
    centre = reference_share * stack / copy_share
    return centre * (1 + hysteresis / 2), centre * (1 - hysteresis / 2)


def decision(sizes, corner, iref=1e-6):
    """The decision row's path: the branch's settling after a step across the threshold, the comparator's
    slew, and the output node on its held load."""
    branch = branch_step(sizes, corner, 0.875, 1.125, iref)
    return branch.total + comparator_slew(sizes, corner, iref)


# BANK

def bank_wake(sizes, corner, iref=1e-6, ramp=100e-9):
    """Wake of the bank's references from power-down: the ramp, the start-up pulling the gate line until a
    copy passes a quarter of I_ref, then the OTA moving the line the rest of the way on its tails and the
    R_z C_line tail to 0.25 %."""
    bank = sizes["or_refbank"]
    unit = dict(bank["unit"], fingers=2)
    loop = bank_loop(sizes, corner, iref)
    pull = bank["startup_pull"]
    released = gate_voltage(unit, corner, iref / 4, 0.6)
    pull_current = saturated_current(pull, corner, VDD)
    startup = loop.c_line * released / pull_current
    step = gate_voltage(unit, corner, iref, 0.6) - released
    band = BANK_BAND * iref / loop.gm_input
    settling = line_settling(loop, step, iref, band)
    return ramp + startup + settling.total


def enable_to_valid(sizes, corner, iref=1e-6):
    """Wake of the neuron: the bank's wake, then the branches following a bank that has arrived."""
    return bank_wake(sizes, corner, iref) + branch_step(sizes, corner, 0.0, 1.125, iref).total


# SUPPLY AND HEADROOM

def branch_supply(iref=1e-6, inputs=1.125):
    """vdd current of one branch: the OTA and its bias, the zero's feed and return, the floor's copy and
    both comparator-side references, at x + w = inputs I_ref."""
    bias = iref / 4
    tails = 2 * iref / 4
    zero = 2 * iref / 4
    floor = iref / 8
    references = 2 * inputs * iref / 4
    return bias + tails + zero + floor + references


def bank_supply(iref=1e-6, units=6):
    """vdd current of the bank: its units, three bias copies and their sinks, the OTA's two tails and the
    zero's feed and return."""
    bias = 5 * iref / 4
    tails = 2 * iref
    zero = 2 * iref / 2
    return units * iref + bias + tails + zero


def neuron_supply(iref=1e-6, branches=4, trip_current=0.9e-6):
    """The neuron's largest vdd current on the static grid: every branch at 2 I_ref, and every comparator's
    inverters resting at their trip point at a tie state."""
    return bank_supply(iref) + branches * (branch_supply(iref, 2.0) + trip_current)


def headroom(sizes, corner, iref=1e-6, current=2e-6, vcasn=1.15):
    """Saturation margin in V of the branch's input device and its cascode at x + w = current: each
    device's V_DS less its saturation voltage, taken as 4 U_T in weak inversion and 2 / (g_m/I_D)."""
    branch = sizes["or_branch"]
    mirror, cascode = branch["mirror"], branch["cascode_n"]
    cascode_point = point(cascode["device"], corner, cascode["l"], 0.5, current / (cascode["w"] / cascode["l"]))
    drain = vcasn - cascode_point.vgs
    length = mirror["l"] * mirror.get("series", 1)
    mirror_point = point(mirror["device"], corner, length, max(drain, 0.1), current / (mirror["fingers"] * mirror["w"] / length))
    margins = {
        "mirror": drain - 2 / mirror_point.gm_id,
        "cascode_n": 0.9 - drain - 2 / cascode_point.gm_id,
    }
    return margins
