import cmath
import math
from typing import NamedTuple

from swathsizer.kit import KitError
from swathsizer.operating import density_at_vgs, density_range, point

# Conductance of a device in triode at V_DS = 0 over g_m in saturation at the same V_GS. Long-channel
# theory gives the slope factor, about 1.3; 1.0 puts R_z of the branch within 4 % of its value in the
# branch_poles review deck at tt_27.
SLOPE = 1.0
# Drain charge per gate charge of the input device, which lags its drain current behind its gate as a
# right-half-plane zero at g_m / (this times C_gg). The charge partition suggests about 0.4. 0.3 puts
# the margins of the committed cells' loops within 7 degrees of the AC runs in benches/review
# (branch_loop and bank_loop) at tt_m40 and ff_85, and a bank with stacked units within 2 degrees.
TRANSCAPACITANCE = 0.3
# Fixed parasitics of the nodes: the bench's 50 fF pin and the junctions of the switches on them
PIN = 50e-15
JUNCTIONS = 10e-15
VDD = 1.8
LONGEST = 40.0


class LoopError(KitError):
    pass


class Loop(NamedTuple):
    """Small-signal elements of a regulated loop: OTA, its output node, R_z and the gate line, the input
    device and the input node."""
    gm_ota: float
    g_fast: float
    c_fast: float
    r_zero: float
    c_line: float
    gm_input: float
    c_transfer: float
    c_input: float

    def gain(self, omega):
        """Loop gain at an angular frequency, broken at the OTA's input."""
        s = 1j * omega
        line = s * self.c_line / (1 + s * self.r_zero * self.c_line)
        fast = 1 / (s * self.c_fast + self.g_fast + line)
        device = self.gm_input - s * self.c_transfer
        return self.gm_ota * fast * device / (s * self.c_input)

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r_zero * self.c_line)

    @property
    def pole_hz(self):
        return 1 / (2 * math.pi * self.r_zero * self.c_fast * self.c_line / (self.c_fast + self.c_line))

    @property
    def natural_hz(self):
        return math.sqrt(self.gm_input * self.gm_ota / (self.c_input * (self.c_fast + self.c_line))) / (2 * math.pi)

    @property
    def transit_hz(self):
        return self.gm_input / (2 * math.pi * self.c_fast)

    @property
    def lead_bound_deg(self):
        """The most phase the R_z lead-lag can add, set by the gate line over the OTA output's capacitance."""
        ratio = 1 + self.c_line / self.c_fast
        return math.degrees(math.asin((ratio - 1) / (ratio + 1)))

    @property
    def tail_s(self):
        """Time constant with which the gate line follows the OTA output."""
        return self.r_zero * self.c_line

    def crossing_hz(self):
        low, high = 2 * math.pi * 1e2, 2 * math.pi * 1e10
        if abs(self.gain(low)) < 1:
            raise LoopError("the loop gain is below 1 at 100 Hz")
        if abs(self.gain(high)) > 1:
            raise LoopError("the loop gain is above 1 at 10 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.gain(middle)) > 1 else (low, middle)
        return math.sqrt(low * high) / (2 * math.pi)

    def margin_deg(self):
        """180 degrees plus the continuous phase at the first unity crossing, followed up from 100 Hz."""
        crossing = self.crossing_hz()
        phase, last = 0.0, cmath.phase(self.gain(2 * math.pi * 1e2))
        phase = last
        steps = 400
        for k in range(1, steps + 1):
            frequency = 1e2 * (crossing / 1e2) ** (k / steps)
            now = cmath.phase(self.gain(2 * math.pi * frequency))
            change = now - last
            change -= 2 * math.pi * round(change / (2 * math.pi))
            phase += change
            last = now
        return 180 + math.degrees(phase)

    def damping(self):
        """Damping of the closed loop's dominant pair, from the margin by the second-order relation."""
        margin = math.radians(self.margin_deg())
        # PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), solved by bisection
        low, high = 1e-4, 5.0
        for _ in range(100):
            zeta = 0.5 * (low + high)
            value = math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))
            low, high = (zeta, high) if value < margin else (low, zeta)
        return 0.5 * (low + high)


# DEVICE FIGURES

def area(group, count=None):
    """Gate area in um2 of a group's fingers, or of count fingers of it."""
    fingers = count if count is not None else group.get("fingers", 1)
    return fingers * group.get("series", 1) * group["w"] * group["l"]


def gate_capacitance(group, corner, current, vds, count=None):
    """Gate capacitance in F of a group carrying current in total, at its current density."""
    fingers = count if count is not None else group.get("fingers", 1)
    length = group["l"] * group.get("series", 1)
    density = current / (fingers * group["w"] / length)
    # a chain longer than the tables' longest stack has about that stack's capacitance per um2
    figures = point(group["device"], corner, min(length, LONGEST), vds, density)
    return figures.cgg_per_um2 * 1e-15 * area(group, count)


def transconductance(group, corner, current, vds, count=None):
    fingers = count if count is not None else group.get("fingers", 1)
    length = group["l"] * group.get("series", 1)
    density = current / (fingers * group["w"] / length)
    return point(group["device"], corner, length, vds, density).gm_id * current


def output_conductance(group, corner, current, vds, count=None):
    fingers = count if count is not None else group.get("fingers", 1)
    length = group["l"] * group.get("series", 1)
    density = current / (fingers * group["w"] / length)
    return point(group["device"], corner, length, vds, density).gds_id * current


def triode_resistance(group, corner, vgs, count=None):
    """Resistance at V_DS = 0 of a group's fingers in parallel with their gates at vgs, from the
    saturated current at that V_GS."""
    fingers = count if count is not None else group.get("fingers", 1)
    length = group["l"]
    low, high = density_range(group["device"], corner, length, 0.9)
    top = point(group["device"], corner, length, 0.9, high)
    if vgs <= top.vgs:
        density = density_at_vgs(group["device"], corner, length, 0.9, vgs)
        conductance = SLOPE * point(group["device"], corner, length, 0.9, density).gm_id * density
    else:
        # past the tables' strongest inversion, linear in the overdrive of the top row
        overdrive = 2 / top.gm_id
        conductance = SLOPE * top.gm_id * high * (vgs - top.vgs + overdrive) / overdrive
    return group.get("series", 1) / (fingers * conductance * group["w"] / length)


def replica_resistance(zero, corner, current):
    """R_z of the zero's fingers in triode, their gates one replica V_GS above their sources, the replica
    one finger at current."""
    density = current / (zero["w"] / zero["l"])
    gm = point(zero["device"], corner, zero["l"], 0.9, density).gm_id * current
    return 1 / (zero["fingers"] * SLOPE * gm)


def capacitor(group, corner, across):
    """MOS capacitor of a group in inversion with across volts from gate to channel, in F."""
    length = group["l"]
    if across <= 0:
        raise LoopError(f"a MOS capacitor with {across:g} V across it is not inverted")
    low, high = density_range(group["device"], corner, length, 0.1)
    # past the tables' strongest inversion the gate capacitance stands at its top value
    density = high
    if across < point(group["device"], corner, length, 0.1, high).vgs:
        density = density_at_vgs(group["device"], corner, length, 0.1, across)
    return point(group["device"], corner, length, 0.1, density).cgg_per_um2 * 1e-15 * area(group)


# THE BRANCH'S LOOP

def branch_loop(sizes, corner, current, iref=1e-6):
    """The regulated branch's loop with x + w = current, from the cell's sizes."""
    branch = sizes["or_branch"]
    mirror, copies = branch["mirror"], branch["copies"]
    # matched drains near 0.4 V under the cascodes
    drain = 0.4
    gm_input = transconductance(mirror, corner, current, drain)
    c_input_gate = gate_capacitance(mirror, corner, current, drain)
    length = mirror["l"] * mirror.get("series", 1)
    input_gate = point(mirror["device"], corner, length, drain, current / (mirror["fingers"] * mirror["w"] / length)).vgs
    tail = iref / 4
    pair = branch["ota_pair"]
    gm_pair = transconductance(pair, corner, tail, 0.9)
    degeneration = triode_resistance(branch["degeneration"], corner, VDD - 0.4)
    gm_ota = gm_pair / (1 + gm_pair * degeneration / 2)
    g_fast = output_conductance(pair, corner, tail, 0.9) + output_conductance(branch["ota_load"], corner, tail, 0.9)
    r_zero = replica_resistance(branch["zero"], corner, iref / 4)
    line = (
        gate_capacitance(mirror, corner, current, drain)
        + 2 * gate_capacitance(copies, corner, current / 4, drain)
        + capacitor(branch["gate_capacitor"], corner, VDD - input_gate)
    )
    slew = branch["slew_up"]
    c_input = PIN + JUNCTIONS + 2 * 1e-15 * point(slew["device"], corner, slew["l"], 0.9, 1e-9).cgg_per_um2 * area(slew)
    return Loop(gm_ota, g_fast, c_input_gate + JUNCTIONS, r_zero, line, gm_input,
                TRANSCAPACITANCE * c_input_gate, c_input)


# THE BANK'S LOOP

def bank_loop(sizes, corner, iref=1e-6, branches=4):
    """The regulated bank's loop at I_ref, with the gate load of the branches on its line."""
    bank = sizes["or_refbank"]
    branch = sizes["or_branch"]
    unit = dict(bank["unit"], fingers=2)
    drain = 0.6
    gm_input = transconductance(unit, corner, iref, drain)
    c_input_gate = gate_capacitance(unit, corner, iref, drain)
    pair, tail = bank["ota_pair"], iref
    gm_pair = transconductance(pair, corner, tail, 0.9)
    degeneration = triode_resistance(bank["degeneration"], corner, VDD - 0.5)
    gm_ota = gm_pair / (1 + gm_pair * degeneration / 2)
    g_fast = (output_conductance(pair, corner, tail, 0.9) + output_conductance(bank["ota_load"], corner, tail, 0.9)
              + output_conductance(bank["zero_feed"], corner, iref / 2, 0.9))
    r_zero = replica_resistance(bank["zero"], corner, iref / 2)
    quarter = iref / 4
    line = (
        5 * c_input_gate
        + 3 * gate_capacitance(bank["bias_copy"], corner, quarter, 0.9)
        + 2 * gate_capacitance(bank["ota_tail"], corner, tail, 0.6, count=1)
        + gate_capacitance(bank["detector"], corner, 2.5 * iref, 0.9)
    )
    references = branch["references"]
    per_branch = (
        2 * gate_capacitance(references, corner, quarter, 0.6, count=references.get("fingers", 1))
        + gate_capacitance(branch["bank_copy"], corner, quarter, 0.9)
        + gate_capacitance(branch["floor_copy"], corner, iref / 8, 0.9)
    )
    line += branches * per_branch
    c_input = PIN + JUNCTIONS + capacitor(bank["input_capacitor"], corner, 1.0)
    return Loop(gm_ota, g_fast, c_input_gate + JUNCTIONS, r_zero, line, gm_input,
                TRANSCAPACITANCE * c_input_gate, c_input)
