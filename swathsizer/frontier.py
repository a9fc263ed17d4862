import bisect
import math
from functools import lru_cache

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from swathsizer import curves, timing, widths
from swathsizer.kit import KitError, read_toml
from swathsizer.mismatch import output_sigma, sigma_vt
from swathsizer.operating import point
from swathsizer.sizing import need, positive, quantity

VDD = 1.8
IREF = 1e-6
# The narrowest finger the kit's models take
MIN_WIDTH = 0.42
# Settling bands of the branch's output copy and of a bank reference, in units of I_ref
BRANCH_BAND = 0.01
BANK_BAND = 0.0025
# Power-down ends and the input or I_ref ramps from 0 over RAMP
ENABLE = 10e-9
RAMP = 100e-9
# Grid of the device lookups
GATE_STEP = 0.004
GATE_LOW = -0.4
# Width of the kick inverter's transfer around its trip, in V
TRIP_WIDTH = 0.02
# the drain voltage below which the source of I_ref under the drawn bank leaves saturation
SINK_COMPLIANCE = 0.15
# the drain voltage at which a gate capacitor, source and drain on vss, is read from the tables
DAMPING_DRAIN = 0.05
# The models end at this segment length
SEGMENT_LIMIT = 20.0
# Stacks of 20 um segments that the tables hold
TABLED_STACKS = ((20.0, 1), (20.0, 2), (20.0, 3))


class FrontierError(KitError):
    pass


# DEVICE LOOKUPS

class Device:
    """Drain current and gate and drain charge derivatives of one group at one corner, on a grid of V_GS
    at the tables' drain voltages, for fast scalar lookups. PMOS figures are magnitudes. Below the lowest
    tabled V_DS the current falls linearly to 0, as in triode."""

    def __init__(self, group, corner, shift=0.0):
        self.group = group
        self.corner = corner
        self.shift = shift
        self.length = curves.total_length(group)
        self.area = curves.area(group)
        self.squares = curves.squares(group)
        self.drains = curves.drains(group["device"], corner)
        gates = np.arange(GATE_LOW, VDD + 1e-9, GATE_STEP)
        rows = [curves.at(group["device"], corner, self.length, drain, gates) for drain in self.drains]
        # plain lists, which index faster than arrays one value at a time
        self.log_current = [list(np.log(row[0] * self.squares)) for row in rows]
        self.cgg = [list(row[1] * 1e-15 * self.area) for row in rows]
        self.cdg = [list(row[2] * 1e-15 * self.area) for row in rows]
        self.count = len(gates)

    def _index(self, vgs, vds):
        position = (vgs - self.shift - GATE_LOW) / GATE_STEP
        position = min(max(position, 0.0), self.count - 1.000001)
        i = int(position)
        a = position - i
        drains = self.drains
        vds = min(max(vds, drains[0]), drains[-1])
        j = min(max(bisect.bisect_left(drains, vds) - 1, 0), len(drains) - 2)
        b = (vds - drains[j]) / (drains[j + 1] - drains[j])
        return i, a, j, b

    @staticmethod
    def _blend(table, i, a, j, b):
        row, next_row = table[j], table[j + 1]
        lower = row[i] + a * (row[i + 1] - row[i])
        upper = next_row[i] + a * (next_row[i + 1] - next_row[i])
        return lower + b * (upper - lower)

    def current(self, vgs, vds):
        if vds <= 0:
            return 0.0
        i, a, j, b = self._index(vgs, vds)
        value = math.exp(self._blend(self.log_current, i, a, j, b))
        if vds < self.drains[0]:
            value *= vds / self.drains[0]
        return value

    def charges(self, vgs, vds):
        """C_gg and C_dg in F."""
        i, a, j, b = self._index(vgs, max(vds, 0.0))
        return self._blend(self.cgg, i, a, j, b), self._blend(self.cdg, i, a, j, b)

    def gate_voltage(self, current, vds):
        if not self.current(VDD, vds) > current:
            raise FrontierError(f"{describe(self.group)} cannot carry {current:.3g} A with V_GS = {VDD} V at {self.corner}")
        return brentq(lambda vgs: math.log(self.current(vgs, vds) / current), GATE_LOW, VDD, xtol=1e-7)


@lru_cache(maxsize=4096)
def _device(key, corner, current):
    group = dict(key)
    shift = 0.0
    if current is not None:
        shift = widths.vgs_shift(group["device"], corner, curves.total_length(group), group["w"],
                                 current / curves.squares(group))
    return Device(group, corner, shift)


def device(group, corner, current=IREF):
    """A group's lookups, moved by the V_GS shift that its finger width has against the tables' width at
    the current it carries. Without a current the group is read at the tables' width, for devices whose
    gate charge alone the models use."""
    return _device(tuple(sorted(group.items())), corner, current)


def describe(group):
    series = group.get("series", 1)
    text = f"{group['w']:g}/{group['l']:g}"
    return text + (f" x {series}" if series > 1 else "")


def scaled(group, factor):
    return dict(group, w=max(MIN_WIDTH, round(group["w"] * factor, 3)))


def point_figures(group, corner, current, vds):
    """Small-signal figures of a group at its current, from the tables."""
    return point(group["device"], corner, curves.total_length(group), vds, current / curves.squares(group))


# MISMATCH

def pair_sigma(group, corner, current=IREF, vds=0.6):
    """Relative sigma of a copy against its diode, both of this structure, in %: each device
    contributes g_m/I_D times its threshold sigma, so the pair is the root of two."""
    figures = point_figures(group, corner, current, vds)
    device_sigma = figures.gm_id * sigma_vt(group["device"], group["w"] * group.get("fingers", 1), curves.total_length(group))
    return 100 * math.sqrt(2) * device_sigma


def three_sigma(pair_branch, pair_bank, pair_input=None, branches=4, scale=1.125):
    """The neuron's 3 sigma at mid-scale in % of I_ref from pair sigmas in %: the branch's matched pair,
    the bank's unit and the bank's input device (a unit unless given). A pair's sigma is the root of two
    devices, so each device takes the pair's over the root of two (design review, R9)."""
    pair_input = pair_bank if pair_input is None else pair_input
    branch, bank = pair_branch / math.sqrt(2), pair_bank / math.sqrt(2)
    shared = pair_input / math.sqrt(2)
    return 3 * output_sigma(branch, bank, shared, branches, scale)


def bank_term(pair_bank, pair_input=None, branches=4):
    """The bank's share of the variance of y in %^2: its references and, coherently, its input device."""
    pair_input = pair_bank if pair_input is None else pair_input
    return branches * pair_bank ** 2 / 2 + branches ** 2 * pair_input ** 2 / 2


# WAVEFORMS AND SETTLING

class Wave:
    """A piecewise-linear input in A against time in s."""

    def __init__(self, points):
        self.times = [time for time, _ in points]
        self.values = [value for _, value in points]

    def __call__(self, time):
        return float(np.interp(time, self.times, self.values))

    def breaks(self, start, end):
        return sorted({start, end, *(time for time in self.times if start < time < end)})


def settling(times, values, start, target, band):
    """Time from start until values stay within band of target; infinite if the last sample is outside."""
    outside = np.nonzero(np.abs(np.asarray(values) - target) > band)[0]
    if len(outside) == 0:
        return max(0.0, times[0] - start)
    last = outside[-1]
    if last == len(times) - 1:
        return math.inf
    return max(0.0, times[last + 1] - start)


def crossing(times, values, start, level):
    """Time from start until values first fall below level; infinite if they never do."""
    below = np.nonzero((np.asarray(times) >= start) & (np.asarray(values) < level))[0]
    return times[below[0]] - start if len(below) else math.inf


def integrate(model, state, wave, start, end, step=2e-9, record_from=-math.inf):
    """The model's states from start to end, stopping at every corner of the wave, and its output on a
    grid of step from record_from on."""
    times, outputs = [], []
    for first, last in zip(wave.breaks(start, end)[:-1], wave.breaks(start, end)[1:]):
        solution = solve_ivp(lambda time, y: model.derivatives(time, y, wave)[0], (first, last), state,
                             method="LSODA", rtol=1e-6, atol=1e-9, max_step=max((last - first) / 20, 1e-9),
                             dense_output=True)
        if not solution.success:
            raise FrontierError(f"the {model.name} model did not integrate from {first:.3g} to {last:.3g} s: {solution.message}")
        grid = np.arange(first, last, step)
        for time in grid[grid >= record_from]:
            times.append(time)
            outputs.append(model.derivatives(time, solution.sol(time), wave)[1])
        state = solution.y[:, -1]
    return np.array(times), np.array(outputs), state


# BRANCH EDGES
# Levels of x + w before and after each edge, in units of I_ref. The step to 0 is timed until the output
# copy falls below I_ref, where the comparator steers it away from y.

EDGES = {
    "small_rise": (0.875, 1.125),
    "small_fall": (1.125, 0.875),
    "top_rise": (1.125, 2.0),
    "top_fall": (2.0, 1.125),
    "from_zero": (1.125, 1.125),
    "to_zero": (1.125, 0.0),
    "wake": (0.0, 1.125),
}
# the edges the branch_settling row times, and those the decision path takes through the comparator
ROW_EDGES = ("small_rise", "small_fall", "top_rise", "top_fall", "from_zero", "to_zero")
DECISION_EDGES = ("small_rise", "small_fall", "from_zero", "to_zero")
EDGE_TIME = 100e-9
ZERO_HOLD = 2e-6
WINDOW = 6e-6


def edge_wave(edge, iref=IREF):
    before, after = EDGES[edge]
    rise = 1e-9
    if edge == "from_zero":
        restart = EDGE_TIME + ZERO_HOLD
        return Wave([(0, before * iref), (EDGE_TIME, before * iref), (EDGE_TIME + rise, 0.0),
                     (restart, 0.0), (restart + rise, after * iref)]), restart
    if edge == "wake":
        return Wave([(0, 0.0), (ENABLE, 0.0), (ENABLE + RAMP, after * iref)]), ENABLE
    return Wave([(0, before * iref), (EDGE_TIME, before * iref), (EDGE_TIME + rise, after * iref)]), EDGE_TIME


def run_until_settled(model, state, wave, begin, start, target, band, window=WINDOW, chunk=1e-6, record=None):
    """Integrates past start in chunks until the output has stayed in the band for the last half of the
    run and at least a chunk, or the window ends. Returns the settling time from start."""
    end = start + chunk
    times, outputs, state = integrate(model, state, wave, begin, end, record_from=start)
    while True:
        time = settling(times, outputs, start, target, band)
        if time <= 0.5 * (end - start) and time <= end - start - chunk:
            break
        if end - start >= window:
            time = math.inf
            break
        more_times, more_outputs, state = integrate(model, state, wave, end, end + chunk)
        times, outputs = np.concatenate([times, more_times]), np.concatenate([outputs, more_outputs])
        end += chunk
    if record is not None:
        record[0].append(times)
        record[1].append(outputs)
    return time


def branch_edge(model, edge, iref=IREF, window=WINDOW):
    """Time in s of one edge of a branch model, as the bench would time it, and the time at which its
    output copy crosses I_ref, where the comparator's overdrive changes sign."""
    before, after = EDGES[edge]
    wave, start = edge_wave(edge, iref)
    state = model.powered_down() if edge == "wake" else model.dc(before * iref)
    begin = ENABLE if edge == "wake" else 0.0
    if edge == "to_zero":
        times, outputs, _ = integrate(model, state, wave, begin, start + 1e-6, record_from=start)
        time = crossing(times, outputs, start, iref)
        return time, time
    target = model.output_dc(after * iref)
    times, outputs = [], []
    settle = run_until_settled(model, state, wave, begin, start, target, BRANCH_BAND * iref, window, record=(times, outputs))
    times, outputs = np.concatenate(times), np.concatenate(outputs)
    if (before - 1) * (after - 1) < 0 or edge == "from_zero":
        sign = 1 if after > 1 else -1
        cross = crossing(times, -sign * outputs, start, -sign * iref)
    else:
        cross = 0.0
    return settle, cross


# BRANCH MODELS

def copy_groups(candidate):
    """The output copy and the comparator and OR-sum copies, each in the matched structure."""
    mirror = candidate["mirror"]
    return [scaled(mirror, share) for share in candidate.get("copy_shares", (1.0, 0.25, 0.25))]


class PlainBranch:
    """The diode-connected input device at the pin, its copies' gates on the same node. One state, the
    pin voltage, whose capacitance is the pin's, the diode's gate and drain charge, and the copies' gates."""
    name = "plain branch"

    def __init__(self, candidate, corner):
        self.candidate = candidate
        self.corner = corner
        self.input = device(candidate["mirror"], corner)
        # only the output copy's current is read; the other copies load the node with their gates
        groups = copy_groups(candidate)
        self.copies = [device(groups[0], corner), *(device(group, corner, None) for group in groups[1:])]
        self.copy_drain = candidate.get("copy_drain", 0.9)
        self.pin = candidate.get("pin_capacitance", 50e-15)

    def gate(self, current):
        vgs = 0.9
        for _ in range(30):
            vgs = self.input.gate_voltage(current, vgs)
        return vgs

    def dc(self, current):
        return np.array([self.gate(current) if current > 0 else self.gate(1e-12)])

    def powered_down(self):
        return np.array([0.0])

    def output_dc(self, current):
        return self.copies[0].current(self.dc(current)[0], self.copy_drain)

    def pin_voltage(self, current):
        return self.dc(current)[0]

    def derivatives(self, time, state, wave):
        gate = state[0]
        cgg, cdg = self.input.charges(gate, gate)
        load = self.pin + cgg + cdg + sum(copy.charges(gate, self.copy_drain)[0] for copy in self.copies)
        slope = (wave(time) - self.input.current(gate, gate)) / load
        output_cgg, output_cdg = self.copies[0].charges(gate, self.copy_drain)
        output = self.copies[0].current(gate, self.copy_drain) + output_cdg * slope
        return np.array([slope]), output


class FollowerBranch:
    """An NMOS follower in its own p-well drives the gate line from the pin, and the input device sinks
    the pin's current through a cascode that holds its drain. States: the pin, the damping capacitor's
    node, the line and the input stack's inner nodes.

    The input device's drain charge moves against its gate (C_dg < 0), and the cascode passes it to the
    pin, so a rising line takes current from the pin's side for a moment. Through the follower that acts
    as a negative capacitance on the pin, which the stack's inner node and the series R-C must damp."""
    name = "follower branch"

    def __init__(self, candidate, corner):
        self.candidate = candidate
        self.corner = corner
        # the copies' gates, as one group of their summed width
        copies = copy_groups(candidate)
        self.copies = device(dict(copies[0], w=sum(group["w"] for group in copies)), corner, None)
        self.follower = device(candidate["follower"], corner, candidate["follower_current"])
        self.sink = device(candidate["sink"], corner, candidate["follower_current"])
        self.resistance = candidate["damping_resistance"]
        self.damping = candidate["damping_capacitance"]
        self.pin = candidate.get("pin_capacitance", 50e-15)
        self.follower_current = candidate["follower_current"]
        cascode = device(candidate["cascode"], corner)
        self.drain = min(max(candidate["cascode_gate"] - cascode.gate_voltage(IREF, 0.5), 0.1), 0.9)
        self.input = Stack(candidate["mirror"], corner, self.drain)
        # sink gate at its diode's V_GS
        bias = 0.6
        for _ in range(30):
            bias = self.sink.gate_voltage(self.follower_current, bias)
        self.bias = bias
        figures = point_figures(candidate["follower"], corner, self.follower_current, 0.9)
        area = curves.area(candidate["follower"]) * 1e-15
        self.gate_source = -figures.cgs_per_um2 * area
        self.gate_drain = max(-figures.cgd_per_um2, 0.0) * area

    def line(self, current):
        return self.input.gate(max(current, 1e-12))

    def pin_over_line(self, line):
        sink = self.sink.current(self.bias, line)
        return self.follower.gate_voltage(sink, VDD - line)

    def dc(self, current):
        current = max(current, 1e-12)
        line = self.line(current)
        pin = line + self.pin_over_line(line)
        inner = self.input._nodes(line, current)[0]
        return np.array([pin, pin, line, *inner])

    def powered_down(self):
        return np.zeros(3 + self.input.state_size())

    def output_dc(self, current):
        return max(current, 1e-12)

    def pin_voltage(self, current):
        return self.dc(current)[0]

    def derivatives(self, time, state, wave):
        pin, node, line = state[:3]
        inner = list(state[3:])
        size = len(inner)
        drain_current, drain_row, gate_row, rows, sources = self.input.terms(line, inner)
        copies = self.copies.charges(line, self.drain)[0]
        follower = self.follower.current(pin - line, VDD - line)
        sink = self.sink.current(self.bias, line)
        # rates ordered pin, line, inner nodes
        matrix = np.zeros((2 + size, 2 + size))
        right = np.zeros(2 + size)
        matrix[0, 0] = self.pin + self.gate_drain + self.gate_source
        matrix[0, 1] = -self.gate_source
        matrix[0, 1:] += drain_row
        right[0] = wave(time) - (pin - node) / self.resistance - drain_current
        matrix[1, 0] = -self.gate_source
        matrix[1, 1] = copies + self.gate_source
        matrix[1, 1:] += gate_row
        right[1] = follower - sink
        if size:
            matrix[2:, 1:] = rows
            right[2:] = sources
        rates = np.linalg.solve(matrix, right)
        slope_node = (pin - node) / (self.resistance * self.damping)
        # the output copy is the input stack's twin under a matched drain
        output = drain_current + drain_row @ rates[1:]
        return np.array([rates[0], slope_node, rates[1], *rates[2:]]), output


# STACKS

class Stack:
    """A series stack of segments with its inner nodes as states, for loops fast enough to see the inner
    nodes' lag. Each segment's current comes from the single-segment tables, an upper segment's body
    effect as a threshold shift of g_mbs/g_m times its source voltage, and its charge derivatives from its
    operating point at I_ref, scaled with its C_gg as the gate moves."""

    def __init__(self, group, corner, drain, current=IREF):
        self.series = group.get("series", 1)
        segment = dict(group, series=1)
        self.segment = device(segment, corner)
        self.drain = drain
        figures = point_figures(segment, corner, current, 0.3)
        area = curves.area(segment) * 1e-15
        self.body = figures.gmbs_id / figures.gm_id
        self.charge = {name: getattr(figures, f"c{name}_per_um2") * area
                       for name in ("gg", "gd", "gs", "dg", "dd", "ds", "sg", "sd", "ss")}
        self.reference = figures.cgg_per_um2 * area
        self.nodes = self.dc_nodes(current)

    def current(self, index, gate, source, drain):
        return self.segment.current(gate - source * (1 + self.body), drain - source)

    def dc_nodes(self, current):
        """Inner node voltages at a current, by bisection from the bottom segment up."""
        gate = self.gate(current)
        return self._nodes(gate, current)[0]

    def _nodes(self, gate, current):
        nodes, source = [], 0.0
        for index in range(self.series - 1):
            top = self.drain
            if self.current(index, gate, source, top) < current:
                return nodes, False
            node = brentq(lambda vds: self.current(index, gate, source, source + vds) - current, 0.0, top - source, xtol=1e-9)
            source += node
            nodes.append(source)
        return nodes, self.current(self.series - 1, gate, source, self.drain) >= current

    def gate(self, current):
        def excess(gate):
            nodes, carried = self._nodes(gate, current)
            if not carried:
                return -1.0
            source = nodes[-1] if nodes else 0.0
            return self.current(self.series - 1, gate, source, self.drain) / current - 1
        return brentq(excess, 0.0, VDD, xtol=1e-8)

    def state_size(self):
        return self.series - 1

    def terms(self, gate, inner):
        """Currents and charge rows of the stack at a state. Returns the drain current, its coefficients on
        the rates of the gate and the inner nodes, the gate's charge coefficients, and for each inner node
        its coefficients and the current that charges it."""
        nodes = [0.0, *inner, self.drain]
        currents = [self.current(k, gate, nodes[k], nodes[k + 1]) for k in range(self.series)]
        c = self.charge
        scale = [self.segment.charges(gate - nodes[k], nodes[k + 1] - nodes[k])[0] / self.reference for k in range(self.series)]
        size = self.series - 1
        gate_row = np.zeros(1 + size)
        rows = np.zeros((size, 1 + size))
        sources = np.zeros(size)
        for k in range(self.series):
            # rates are ordered gate, then inner nodes 1 to series - 1
            gate_row[0] += scale[k] * c["gg"]
            if k + 1 <= size:
                gate_row[k + 1] += scale[k] * c["gd"]
            if k >= 1:
                gate_row[k] += scale[k] * c["gs"]
        for j in range(1, size + 1):
            below, above = j - 1, j
            row = rows[j - 1]
            row[0] += scale[below] * c["dg"] + scale[above] * c["sg"]
            row[j] += scale[below] * c["dd"] + scale[above] * c["ss"]
            if below >= 1:
                row[below] += scale[below] * c["ds"]
            if above + 1 <= size:
                row[above + 1] += scale[above] * c["sd"]
            sources[j - 1] = currents[above] - currents[below]
        drain_row = np.zeros(1 + size)
        top = self.series - 1
        drain_row[0] = scale[top] * c["dg"]
        if size:
            drain_row[size] = scale[top] * c["ds"]
        return currents[top], drain_row, gate_row, rows, sources


# BANK

class FollowerBank:
    """The PMOS input device takes I_ref at node a, whose capacitor is the dominant pole, and an NMOS
    follower from a drives the gate line of it and its references. States: a, the line, the highest a
    since en rose, and the damping node. Power-down holds the line at vdd and a at vss. After en rises,
    I_ref and the sink's bias ramp up, and the kick (two NMOS in series, one gated by en and one by a
    latch) pulls the line down until a first passes the trip of an inverter on a; the latch then holds it
    off.

    The drawn bank adds a series R-C from a to vss for damping, and feeds its sink from a bias copy on the
    line into a diode finger of the sink, so the sink grows as the line falls instead of with I_ref. Its
    units sit under cascodes at copy_drain, and references counts every gate on the line in units."""
    name = "follower bank"

    def __init__(self, bank, corner, iref=IREF):
        self.bank = bank
        self.corner = corner
        self.iref = iref
        self.unit = device(bank["unit"], corner)
        # the input device is a unit, or several units' width and length in one stack
        self.input = device(bank.get("input", bank["unit"]), corner)
        self.references = bank["references"]
        self.follower = device(bank["follower"], corner, bank["follower_current"])
        self.sink = device(bank["sink"], corner, bank["follower_current"])
        self.kick = device(dict(bank["kick"], series=2 * bank["kick"].get("series", 1)), corner)
        self.capacitance = bank["input_capacitance"]
        self.copy_drain = bank.get("copy_drain", 0.9)
        self.input_drain = bank.get("input_drain")
        self.follower_current = bank["follower_current"]
        self.resistance = bank.get("damping_resistance")
        self.damping = bank.get("damping_capacitance", 0.0)
        # a gate capacitor's charge follows its gate voltage, so it is read from the tables where given
        self.damping_gate = device(bank["damping_capacitor"], corner) if "damping_capacitor" in bank else None
        self.bias_copy = device(bank["bias_copy"], corner, iref / 4) if "bias_copy" in bank else None
        if self.bias_copy is not None:
            self.finger = device(bank["sink_finger"], corner, iref / 4)
            self.fingers = bank["sink_fingers"]
        bias = 0.6
        for _ in range(30):
            bias = self.sink.gate_voltage(self.follower_current, bias)
        self.bias = bias
        self.trip = inverter_trip(bank["kick_inverter_n"], bank["kick_inverter_p"], corner)
        figures = point_figures(bank["follower"], corner, self.follower_current, 0.9)
        area = curves.area(bank["follower"]) * 1e-15
        self.gate_source = -figures.cgs_per_um2 * area
        self.gate_drain = max(-figures.cgd_per_um2, 0.0) * area

    def input_source_drain(self, node):
        """The input device's V_SD: from node a, or at the cascodes' drain voltage where it has one."""
        return VDD - (node if self.input_drain is None else self.input_drain)

    def compliance(self, node):
        """The share of I_ref that the source below node a can still sink, which falls to 0 as a falls to vss
        in the drawn bank, where a damping capacitor lets a swing below it. The frontier's banks take all of it."""
        if not self.resistance:
            return 1.0
        return min(1.0, max(node, 0.0) / SINK_COMPLIANCE)

    def sink_current(self, line, ramp):
        if self.bias_copy is None:
            return ramp * self.sink.current(self.bias, line)
        feed = self.bias_copy.current(VDD - line, VDD - 0.7)
        if feed <= 1e-15:
            return 0.0
        gate = self.finger.gate_voltage(feed, 0.7)
        return self.fingers * self.finger.current(gate, line)

    def dc(self):
        node = 0.9
        for _ in range(40):
            line = VDD - self.input.gate_voltage(self.iref, self.input_source_drain(node))
            node = line + self.follower.gate_voltage(self.sink_current(line, 1.0), VDD - line)
        return np.array([node, line])

    def reference_dc(self):
        node, line = self.dc()
        return self.unit.current(VDD - line, VDD - self.copy_drain)

    def ratio_error(self):
        """A reference's systematic error against I_ref at the operating point, as a fraction."""
        return self.reference_dc() / self.iref - 1

    def gate_headroom(self):
        """The line's voltage above vss at I_ref."""
        return self.dc()[1]

    def derivatives(self, time, state, wave):
        node, line, highest, damp = state
        ramp = wave(time)
        source_gate = VDD - line
        cgg, cdg = self.input.charges(source_gate, self.input_source_drain(node))
        reference_cgg, reference_cdg = self.unit.charges(source_gate, VDD - self.copy_drain)
        follower = self.follower.current(node - line, VDD - line)
        sink = self.sink_current(line, ramp)
        kick_gate = VDD / (1 + math.exp(min((max(node, highest) - self.trip) / TRIP_WIDTH, 50.0)))
        kick = self.kick.current(kick_gate, line)
        damping = (node - damp) / self.resistance if self.resistance else 0.0
        # The input device's drain charge falls as its gate falls (C_dg < 0, as for an NMOS), so a falling
        # line pulls node a down with it.
        matrix = np.array([[self.capacitance + self.gate_drain + self.gate_source, cdg - self.gate_source],
                           [-self.gate_source, cgg + self.references * reference_cgg + self.gate_source]])
        right = [self.input.current(source_gate, self.input_source_drain(node)) - ramp * self.iref * self.compliance(node) - damping,
                 follower - sink - kick]
        slope_node, slope_line = np.linalg.solve(matrix, right)
        output = self.unit.current(source_gate, VDD - self.copy_drain) - reference_cdg * slope_line
        # the highest a follows a rising a within a nanosecond and holds
        slope_highest = max(node - highest, 0.0) / 1e-9
        capacitance = self.damping if self.damping_gate is None else self.damping_gate.charges(damp, DAMPING_DRAIN)[0]
        slope_damp = damping / capacitance if self.resistance else 0.0
        return np.array([slope_node, slope_line, slope_highest, slope_damp]), output

    def wake(self, window=20e-6):
        wave = Wave([(0, 0.0), (ENABLE, 0.0), (ENABLE + RAMP, 1.0)])
        state = np.array([0.0, VDD, 0.0, 0.0])
        return run_until_settled(self, state, wave, ENABLE, ENABLE, self.reference_dc(), BANK_BAND * self.iref, window)


def inverter_trip(group_n, group_p, corner):
    """Input voltage at which an inverter's two devices carry one current with the output at mid-supply."""
    n, p = device(group_n, corner), device(group_p, corner)
    return brentq(lambda vin: math.log(n.current(vin, VDD / 2) / p.current(VDD - vin, VDD / 2)), 0.05, VDD - 0.05)


# REQUIREMENTS

def _groups(table, names, where):
    groups = {}
    for name in names:
        group = need(table, name, where)
        if not isinstance(group, dict) or group.get("device") not in ("nfet_01v8", "pfet_01v8"):
            raise FrontierError(f"{where}.{name} must be a device group with device nfet_01v8 or pfet_01v8")
        if not all(isinstance(group.get(key), (int, float)) and group[key] > 0 for key in ("w", "l")):
            raise FrontierError(f"{where}.{name} needs a positive w and l in um")
        if group["w"] < MIN_WIDTH:
            raise FrontierError(f"{where}.{name} is {group['w']:g} um wide, under the kit's {MIN_WIDTH} um")
        groups[name] = dict(group)
    return groups


def _counts(table, key, where):
    values = need(table, key, where)
    if not isinstance(values, list) or not values or not all(isinstance(value, int) and value >= 1 for value in values):
        raise FrontierError(f"{where}.{key} must be a list of positive counts")
    return values


def _quantities(table, key, unit, where):
    values = need(table, key, where)
    if not isinstance(values, list) or not values:
        raise FrontierError(f"{where}.{key} must be a list of quantities in {unit}")
    return [positive(quantity(value, unit, f"{where}.{key}"), f"{where}.{key}") for value in values]


def parse_frontier(raw):
    """The frontier's search and its fixed parts from a requirement file's [frontier] table."""
    table = need(raw, "frontier", "")
    follower = need(table, "follower", "frontier")
    bank = need(table, "bank", "frontier")
    comparator_shares = need(table, "comparator_shares", "frontier")
    or_sum_share = need(table, "or_sum_share", "frontier")
    shares = [*comparator_shares, or_sum_share] if isinstance(comparator_shares, list) else []
    if not shares[:-1] or not all(isinstance(share, (int, float)) and 0 < share <= 1 for share in shares):
        raise FrontierError("frontier.comparator_shares and frontier.or_sum_share must be shares of the input device, "
                            "above 0 and at most 1")
    candidates = need(table, "candidates", "frontier")
    if not candidates or any(name not in ("plain", "follower") for name in candidates):
        raise FrontierError(f"frontier.candidates holds {candidates!r}; the candidates are plain and follower")
    widths = _quantities(table, "widths", "m", "frontier")
    least = MIN_WIDTH / min(shares)
    if min(widths) < least - 1e-9:
        raise FrontierError(f"frontier.widths starts at {min(widths):g} um, and a copy of share {min(shares):g} "
                            f"would be under the kit's {MIN_WIDTH} um; the least is {least:g} um (design review, R11)")
    parsed = {
        "candidates": candidates,
        "pin_limit": positive(quantity(need(table, "pin_limit", "frontier"), "V", "frontier.pin_limit"), "frontier.pin_limit"),
        "pin_capacitance": positive(quantity(need(table, "pin_capacitance", "frontier"), "F", "frontier.pin_capacitance"), "frontier.pin_capacitance"),
        "comparator_shares": [float(share) for share in comparator_shares],
        "or_sum_share": float(or_sum_share),
        "segment_lengths": _quantities(table, "segment_lengths", "m", "frontier"),
        "series": _counts(table, "series", "frontier"),
        "widths": widths,
        "regulated_supply": positive(quantity(need(table, "regulated_supply", "frontier"), "A", "frontier.regulated_supply"), "frontier.regulated_supply"),
        "follower": {
            "series": _counts(follower, "series", "frontier.follower"),
            **_groups(follower, ("follower", "sink", "cascode"), "frontier.follower"),
            "cascode_gate": positive(quantity(need(follower, "cascode_gate", "frontier.follower"), "V", "frontier.follower.cascode_gate"), "frontier.follower.cascode_gate"),
            "currents": _quantities(follower, "currents", "A", "frontier.follower"),
            "damping_resistances": _quantities(follower, "damping_resistances", "ohm", "frontier.follower"),
            "damping_capacitances": _quantities(follower, "damping_capacitances", "F", "frontier.follower"),
        },
        "bank": {
            "segment_length": positive(quantity(need(bank, "segment_length", "frontier.bank"), "m", "frontier.bank.segment_length"), "frontier.bank.segment_length"),
            "series": _counts(bank, "series", "frontier.bank"),
            "widths": _quantities(bank, "widths", "m", "frontier.bank"),
            "references": _counts({"references": [need(bank, "references", "frontier.bank")]}, "references", "frontier.bank")[0],
            "input_shares": [positive(float(value), "frontier.bank.input_shares") for value in need(bank, "input_shares", "frontier.bank")],
            "follower_currents": _quantities(bank, "follower_currents", "A", "frontier.bank"),
            "input_units": _counts(bank, "input_units", "frontier.bank"),
            **_groups(bank, ("follower", "sink", "kick", "kick_inverter_n", "kick_inverter_p", "logic_n", "logic_p", "clamp"),
                      "frontier.bank"),
            "headroom": positive(quantity(need(bank, "headroom", "frontier.bank"), "V", "frontier.bank.headroom"), "frontier.bank.headroom"),
            "headroom_corners": need(bank, "headroom_corners", "frontier.bank"),
            "ratio_limit": project_limit(table, "bank_ratio") / 100,
        },
    }
    if any(length > SEGMENT_LIMIT for length in parsed["segment_lengths"]) or parsed["bank"]["segment_length"] > SEGMENT_LIMIT:
        raise FrontierError(f"a segment is longer than the models' {SEGMENT_LIMIT:g} um")
    return parsed


def project_limit(table, name):
    """A project row's limit from the project configuration that the [frontier] table names."""
    path = need(table, "project", "frontier")
    config = read_toml(path, "project configuration", FrontierError)
    rows = [row for row in config.get("spec", []) if row.get("name") == name and "max" in row]
    if not rows:
        raise FrontierError(f"{path}: no project row {name} with a max")
    return float(rows[0]["max"])


# CANDIDATES

def check_copies(candidate):
    """Every copy of the matched structure must be buildable (design review, R11)."""
    mirror = candidate["mirror"]
    for share in candidate.get("copy_shares", (1.0,)):
        width = mirror["w"] * share
        if width < MIN_WIDTH - 1e-9:
            raise FrontierError(f"a copy of share {share:g} of {describe(mirror)} um would be {width:.3g} um wide, "
                                f"under the kit's {MIN_WIDTH} um; a share of {share:g} needs W >= {MIN_WIDTH / share:.3g} um")
        for device_name, process, bad_width, bad_length in widths.UNSOLVABLE:
            if (mirror["device"] == device_name and math.isclose(width, bad_width, abs_tol=1e-6)
                    and abs(mirror["l"] - bad_length) <= 0.1 + 1e-9):
                raise FrontierError(f"a copy of share {share:g} of {describe(mirror)} um would be {width:g}/{mirror['l']:g} um, "
                                    f"where the kit's {device_name} model finds no operating point at the {process} corners")


def branch_model(candidate, corner):
    check_copies(candidate)
    return (PlainBranch if candidate["form"] == "plain" else FollowerBranch)(candidate, corner)


def bank_headroom(bank, corner):
    return FollowerBank(bank, corner).gate_headroom()


def check_headroom(bank, corners, least):
    """The bank's gate line must sit far enough above vss at I_ref for its follower's sink and the kick
    (design review, R10)."""
    for corner in corners:
        line = bank_headroom(bank, corner)
        if line < least:
            raise FrontierError(f"bank unit {describe(bank['unit'])} um puts its gate line {1e3 * line:.0f} mV above vss "
                                f"at {corner}, under the {1e3 * least:.0f} mV that the follower's sink and the kick need")


# EVALUATION

def branch_pin(candidate, corner, iref=IREF):
    return branch_model(candidate, corner).pin_voltage(2 * iref)


def follower_headroom(candidate, corner, iref=IREF):
    """Saturation margins in V at the lowest grid input, I_ref/8: the input cascode between the pin and
    the input device's drain, the sink under the line, and the input device under its cascode."""
    model = FollowerBranch(candidate, corner)
    pin, _, line = model.dc(iref / 8)[:3]
    cascode = point_figures(candidate["cascode"], corner, iref / 8, 0.3)
    sink = point_figures(candidate["sink"], corner, candidate["follower_current"], 0.3)
    mirror = point_figures(candidate["mirror"], corner, 2 * iref, 0.6)
    return {"cascode": pin - model.drain - 2 / cascode.gm_id, "sink": line - 2 / sink.gm_id,
            "input": model.drain - 2 / mirror.gm_id}


def evaluate_branch(candidate, corners, mismatch_corner, iref=IREF):
    """Pair sigma, pin voltage and every edge of a branch candidate at each corner."""
    edges = {}
    for corner in corners:
        model = branch_model(candidate, corner)
        edges[corner] = {edge: branch_edge(model, edge, iref) for edge in EDGES}
    return {
        "candidate": candidate,
        "pair_sigma": pair_sigma(candidate["mirror"], mismatch_corner, iref),
        "pin": {corner: branch_pin(candidate, corner, iref) for corner in corners},
        "edges": edges,
    }


def branch_settling(result):
    """The worst edge the branch_settling row times, over the corners."""
    return max(times[edge][1] if edge == "to_zero" else times[edge][0]
               for times in result["edges"].values() for edge in ROW_EDGES)


def worst_edge(result, edge):
    return max(times[edge][0] for times in result["edges"].values())


def evaluate_bank(bank, corners, mismatch_corner, iref=IREF):
    wakes = {}
    for corner in corners:
        wakes[corner] = FollowerBank(bank, corner, iref).wake()
    return {
        "bank": bank,
        "pair_sigma": pair_sigma(bank["unit"], mismatch_corner, iref, 0.9),
        "input_pair_sigma": pair_sigma(bank.get("input", bank["unit"]), mismatch_corner, iref, 0.9),
        "wake": wakes,
        "line": {corner: FollowerBank(bank, corner, iref).gate_headroom() for corner in corners},
    }


def line_capacitance(bank, corner, iref=IREF):
    model = FollowerBank(bank, corner, iref)
    node, line = model.dc()
    return model.input.charges(VDD - line, VDD - node)[0] + bank["references"] * model.unit.charges(VDD - line, VDD - node)[0]


# SEARCH

def narrowest(make, choices, corners, limit, pin):
    """The narrowest width whose candidate keeps its pin at 2 I_ref within the limit at every corner."""
    for width in choices:
        candidate = make(width)
        try:
            check_copies(candidate)
            if all(pin(candidate, corner) <= limit for corner in corners):
                return candidate
        except (FrontierError, KitError, widths.WidthError, ValueError):
            continue
    return None


def lengths(frontier, series):
    """Segment lengths of a stack of this many, past the single segments' reach for a stack."""
    longest = max(frontier["segment_lengths"])
    return [length for length in frontier["segment_lengths"] if series == 1 or length * series > longest]


def plain_candidates(frontier, corners):
    found = []
    for share in frontier["comparator_shares"]:
        for series in frontier["series"]:
            for length in lengths(frontier, series):
                def make(width):
                    return {"form": "plain", "mirror": {"device": "nfet_01v8", "w": width, "l": length, "series": series},
                            "pin_capacitance": frontier["pin_capacitance"], "copy_drain": 0.9,
                            "copy_shares": (1.0, share, frontier["or_sum_share"])}
                candidate = narrowest(make, frontier["widths"], corners, frontier["pin_limit"], branch_pin)
                if candidate is not None:
                    found.append(candidate)
    return found


def follower_candidates(frontier, corners):
    """Follower-driven branches: the narrowest matched width that keeps the pin within its limit and
    every device saturated, for each length and follower current. The damping network is picked later."""
    settings = frontier["follower"]
    found = []
    for share, series in ((share, series) for share in frontier["comparator_shares"] for series in settings["series"]):
        # the stack's inner node damps the loop, so short segments count too
        for length in frontier["segment_lengths"]:
            for current in settings["currents"]:
                def make(width):
                    return {"form": "follower", "mirror": {"device": "nfet_01v8", "w": width, "l": length, "series": series},
                            "cascode": settings["cascode"], "cascode_gate": settings["cascode_gate"],
                            "follower": settings["follower"], "sink": settings["sink"], "follower_current": current,
                            "damping_resistance": settings["damping_resistances"][0],
                            "damping_capacitance": settings["damping_capacitances"][0],
                            "pin_capacitance": frontier["pin_capacitance"], "copy_drain": 0.9,
                            "copy_shares": (1.0, share, frontier["or_sum_share"])}

                def fits(candidate, corner):
                    margins = follower_headroom(candidate, corner)
                    return branch_pin(candidate, corner) if min(margins.values()) >= 0 else math.inf
                candidate = narrowest(make, frontier["widths"], corners, frontier["pin_limit"], fits)
                if candidate is not None:
                    found.append(candidate)
    return found


def damped(candidate, settings, corners):
    """The damping network of the grid with the fastest worst small step at the first and the last sizing
    corner, the extremes of the requirement file's list, which keeps the screen to a third of the time."""
    corners = [corners[0], corners[-1]] if len(corners) > 1 else corners
    best = None
    for resistance in settings["damping_resistances"]:
        for capacitance in settings["damping_capacitances"]:
            trial = dict(candidate, damping_resistance=resistance, damping_capacitance=capacitance)
            try:
                time = max(branch_edge(FollowerBranch(trial, corner), "small_rise")[0] for corner in corners)
            except (FrontierError, KitError, widths.WidthError, ValueError, np.linalg.LinAlgError):
                continue
            if best is None or time < best[0]:
                best = (time, trial)
    return best[1] if best is not None else None


def bank_candidates(frontier, corners):
    """Follower banks: the narrowest unit of each length with headroom, each input capacitor share and
    follower current, and input devices of several units' length and width. A longer input device must
    read its references within the bank's ratio row at every corner. Returns the banks and the refused."""
    settings = frontier["bank"]
    found, refused = [], []
    for series in settings["series"]:
        unit = None
        for width in settings["widths"]:
            trial = {"device": "pfet_01v8", "w": width, "l": settings["segment_length"], "series": series}
            bank = bank_design(settings, trial, 1e-12, settings["follower_currents"][0])
            try:
                check_headroom(bank, settings["headroom_corners"], settings["headroom"])
            except (FrontierError, KitError, widths.WidthError, ValueError):
                continue
            unit = trial
            break
        if unit is None:
            continue
        for units in settings["input_units"]:
            if units * series > max(count for _, count in TABLED_STACKS):
                continue
            input_group = dict(unit, w=unit["w"] * units, series=series * units)
            if units > 1:
                bank = bank_design(settings, unit, 1e-12, settings["follower_currents"][0], input_group)
                errors = {corner: FollowerBank(bank, corner).ratio_error() for corner in corners}
                corner = max(errors, key=lambda name: abs(errors[name]))
                if abs(errors[corner]) > settings["ratio_limit"]:
                    refused.append({"refused": bank, "reason": (
                        f"an input device of {units} units, {describe(input_group)} um, reads its references "
                        f"{100 * errors[corner]:+.2f} % off at {corner}, past the bank's {100 * settings['ratio_limit']:g} % "
                        "ratio row, since the kit's width bins and the longer stack move its V_SG")})
                    continue
            for current in settings["follower_currents"]:
                for share in settings["input_shares"]:
                    bank = bank_design(settings, unit, 1e-12, current, input_group)
                    capacitance = share * line_capacitance(bank, "tt_27")
                    found.append(bank_design(settings, unit, float(f"{capacitance:.2g}"), current, input_group))
    return found, refused


def bank_design(settings, unit, capacitance, current, input_group=None):
    return {"form": "follower_bank", "unit": unit, "input": input_group or dict(unit),
            "references": settings["references"], "input_capacitance": capacitance, "follower": settings["follower"],
            "sink": settings["sink"], "follower_current": current, "kick": settings["kick"],
            "kick_inverter_n": settings["kick_inverter_n"], "kick_inverter_p": settings["kick_inverter_p"],
            "logic_n": settings["logic_n"], "logic_p": settings["logic_p"], "clamp": settings["clamp"], "copy_drain": 0.9}


# ROWS AND CHOICE
# The regulated neuron's loop currents in its measured supply: per branch its OTA's bias and tails, the
# zero's feed and the floor (1.375 I_ref), and in the bank its bias copies, tails and zero (4.25 I_ref),
# as timing.branch_supply and timing.bank_supply count them.
REGULATED_LOOPS = 4 * 1.375 + 4.25
# A follower's sink is mirrored from one diode at a quarter of its current
BIAS_SHARE = 0.25


def comparator_charge(sizes, corner, iref=IREF):
    """Charge that moves the comparator node from a clamp to the inverter's trip, in C."""
    return timing.comparator_slew(sizes, corner, iref) * timing.OVERDRIVE * timing.COPY_SHARE * iref


def comparator_time(sizes, corner, edge, share, iref=IREF):
    """The comparator's slew after an edge, on its copy's overdrive at the final input."""
    after = EDGES[edge][1]
    return comparator_charge(sizes, corner, iref) / (share * abs(after - 1) * iref)


def supply(branch, bank, regulated_supply, branches=4, iref=IREF):
    """Largest vdd current of the neuron in A: the regulated neuron's measured figure without its loop
    currents, with the candidates' followers and their bias diodes."""
    current = regulated_supply - REGULATED_LOOPS * iref
    # the measured neuron's comparator copies and their references are quarters
    current += branches * (branch["candidate"]["copy_shares"][1] - 0.25) * iref
    if branch["candidate"]["form"] == "follower":
        follower = branch["candidate"]["follower_current"]
        current += branches * follower + BIAS_SHARE * follower
    follower = bank["bank"]["follower_current"]
    return current + follower + BIAS_SHARE * follower


def rows(branch, bank, sizes, corners, frontier, limits, iref=IREF):
    """Worst figure of each binding row over the sizing corners, with its unit."""
    share = branch["candidate"]["copy_shares"][1]
    decision = enable = 0.0
    for corner in corners:
        edges = branch["edges"][corner]
        for edge in DECISION_EDGES:
            settle, cross = edges[edge]
            path = max(settle if edge != "to_zero" else cross, cross + comparator_time(sizes, corner, edge, share, iref))
            decision = max(decision, path)
        wake = max(bank["wake"][corner], edges["wake"][0]) + comparator_time(sizes, corner, "wake", share, iref)
        enable = max(enable, wake)
    return {
        "mc_error": three_sigma(branch["pair_sigma"], bank["pair_sigma"], bank["input_pair_sigma"]),
        "decision_settling": 1e9 * decision,
        "enable_to_valid": 1e9 * enable,
        "supply_current": 1e6 * supply(branch, bank, frontier["regulated_supply"], iref=iref),
        "branch_settling": 1e9 * branch_settling(branch),
        "bank_wake": 1e9 * max(bank["wake"].values()),
    }


def limits_of(rows_by_name, project_rows, target):
    """Each binding row's limit, and the bar the choice holds it to: the limit, except for the 3 sigma of
    a 20-sample row, whose bar is the budget's target for the true 3 sigma."""
    limits = {}
    for name in ("mc_error", "decision_settling", "enable_to_valid", "supply_current"):
        limits[name] = rows_by_name[name]["max"]
    for name in ("branch_settling", "bank_wake"):
        limits[name] = project_rows[name]["max"]
    bars = dict(limits)
    bars["mc_error"] = 100 * target
    return limits, bars


def score(figures, bars):
    """Rows that meet their bars, and the largest excess over a bar as a fraction of it, which is the least
    margin, negative, where every row meets its bar."""
    met = [name for name in bars if figures[name] <= bars[name]]
    return len(met), max(figures[name] / bars[name] - 1 for name in bars)


def choose(combinations, bars):
    """The plan's rule: as many binding rows met as possible, then the smallest largest shortfall (or, with
    every row met, the largest least margin), then the smaller 3 sigma."""
    def key(combination):
        met, worst = score(combination["rows"], bars)
        return -met, round(worst, 6), round(combination["rows"]["mc_error"], 6), combination["name"]
    return min(combinations, key=key)


def pareto(points):
    """The points no other point beats on both axes, sorted by the first."""
    front = []
    for point_ in sorted(points, key=lambda item: (item[0], item[1])):
        if not front or point_[1] < front[-1][1]:
            front.append(point_)
    return front


# DRIVER

def _task(job):
    """One candidate evaluated, or the reason it could not be."""
    kind, item, corners, mismatch_corner, settings = job
    try:
        if kind == "bank":
            return evaluate_bank(item, corners, mismatch_corner)
        if kind == "follower":
            trial = damped(item, settings, corners)
            if trial is None:
                return {"refused": item, "reason": "no damping network of the grid could be integrated"}
            item = trial
        return evaluate_branch(item, corners, mismatch_corner)
    except (FrontierError, KitError, widths.WidthError, ValueError, np.linalg.LinAlgError) as error:
        return {"refused": item, "reason": " ".join(str(error).split())}


def evaluate(requirements, raw, jobs=1):
    """Every candidate of the search evaluated at the sizing corners."""
    frontier = parse_frontier(raw)
    corners = requirements["corners"]
    mismatch_corner = requirements["mismatch_corner"]
    work = []
    if "plain" in frontier["candidates"]:
        work += [("plain", candidate, corners, mismatch_corner, None) for candidate in plain_candidates(frontier, corners)]
    if "follower" in frontier["candidates"]:
        work += [("follower", candidate, corners, mismatch_corner, frontier["follower"])
                 for candidate in follower_candidates(frontier, corners)]
    banks, refused_banks = bank_candidates(frontier, corners)
    work += [("bank", bank, corners, mismatch_corner, None) for bank in banks]
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(_task, work))
    else:
        results = [_task(job) for job in work]
    branches = [result for job, result in zip(work, results) if job[0] != "bank" and "refused" not in result]
    banks = [result for job, result in zip(work, results) if job[0] == "bank" and "refused" not in result]
    refused = refused_banks + [result for result in results if "refused" in result]
    if not branches or not banks:
        raise FrontierError("no branch or no bank of the search could be evaluated: "
                            + "; ".join(result["reason"] for result in refused))
    return {"corners": list(corners), "mismatch_corner": mismatch_corner, "branches": branches, "banks": banks,
            "refused": refused}


def branch_name(candidate):
    text = f"{candidate['form']} {describe(candidate['mirror'])}, comparator copy {candidate['copy_shares'][1]:g}"
    if candidate["form"] == "follower":
        text += f", follower {1e6 * candidate['follower_current']:g} uA"
    return text


def bank_name(bank):
    return (f"bank {describe(bank['unit'])}, {1e12 * bank['input_capacitance']:.2g} pF, "
            f"{1e6 * bank['follower_current']:g} uA")
