import math
from typing import NamedTuple

import numpy as np

from swathsizer.kit import DEVICES, LIMITS, model_library, pick_corners, read_corners
from swathsizer.netlist import ENVIRONMENT
from swathsizer.ngspice import Run, simulate_all

IREF = 1e-6
VDD = 1.8
# Settling bands as fractions of I_ref
BRANCH_BAND = 0.01
BANK_BAND = 0.0025
# to_zero is timed until the output copy falls below this many I_ref, as the comparator steers it away then.
ZERO_THRESHOLD = 1.0
# A figure counts only when its wave sits inside the band over at least the last fifth of the window.
TAIL = 0.2

# TIMES IN S
EDGE = 10e-9
RAMP = 1e-9
WINDOW = 4e-6
# The bank's wake takes its kick and a 100 ns ramp, and runs nearer 3 us than 1 us.
BANK_WINDOW = 8e-6
MAX_STEP = 1e-9
DROP = 100e-9
HOLD = 2e-6
# The wake edge's input, and the bank's I_ref and sink bias, ramp over this from the edge.
WAKE_RAMP = 100e-9

# Input levels in I_ref. The branch's DC sweep holds every edge's final level on its grid.
STEPS = {"small_rise": (0.875, 1.125), "small_fall": (1.125, 0.875), "top_rise": (1.125, 2.0),
         "top_fall": (2.0, 1.125), "to_zero": (1.125, 0.0)}
EDGES = ("small_rise", "small_fall", "top_rise", "top_fall", "from_zero", "to_zero", "wake")
WORKING_LEVEL = 1.125
SWEEP_STEP = 0.125
SWEEP_TOP = 2.0

PAIR_SAMPLES = 200
PAIR_TEMPERATURE = -40.0
PAIR_SEED = 2611
PAIR_SECTION = "tt_mm"

MINIMUM_W = 0.42
QUARTER = 0.25

TEMPLATES = {
    "plain": "frontier/plain_branch.sp.j2",
    "follower": "frontier/follower_branch.sp.j2",
    "follower_bank": "frontier/follower_bank.sp.j2",
}
# Groups of each form and the device each circuit is written for
GROUPS = {
    "plain": {"mirror": "nfet_01v8"},
    "follower": {"mirror": "nfet_01v8", "cascode": "nfet_01v8", "follower": "nfet_01v8", "sink": "nfet_01v8"},
    "follower_bank": {
        "unit": "pfet_01v8", "input": "pfet_01v8", "follower": "nfet_01v8", "sink": "nfet_01v8", "kick": "nfet_01v8",
        "kick_inverter_n": "nfet_01v8", "kick_inverter_p": "pfet_01v8", "clamp": "pfet_01v8",
        "logic_n": "nfet_01v8", "logic_p": "pfet_01v8",
    },
}
VALUES = {
    "plain": ("pin_capacitance", "copy_drain"),
    "follower": ("cascode_gate", "follower_current", "damping_resistance", "damping_capacitance",
                 "pin_capacitance", "copy_drain"),
    "follower_bank": ("references", "input_capacitance", "follower_current", "copy_drain"),
}


class ProbeError(Exception):
    pass


class Stimulus(NamedTuple):
    """One transient run: input points in I_ref and power-down points in V, each as (time, value), the
    edge it is timed from, its final input level in I_ref and its end."""
    input: tuple
    power_down: tuple
    edge: float
    final: float
    stop: float


# SETTLING

def settling_time(time, current, edge, target, band, tail=TAIL):
    """Seconds from the edge until the current enters the band around the target for the last time.

    The entry is interpolated between the last sample outside the band and the first inside. Raises when
    the wave is garbled, ends outside the band, or enters it only within the last tail of the window."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or len(time) < 2:
        raise ProbeError(f"time and current must be one-dimensional and of one length, "
                         f"not {time.shape} and {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ProbeError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ProbeError("the waveform's time does not rise")
    if not time[0] <= edge < time[-1]:
        raise ProbeError(f"edge at {edge:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    if not band > 0:
        raise ProbeError(f"band {band!r} is not positive")
    excess = np.abs(current - target) - band
    if excess[-1] > 0:
        raise ProbeError(f"the run ends {1e9 * abs(current[-1] - target):.3g} nA from its target of "
                         f"{1e9 * target:.4g} nA, outside the {1e9 * band:.3g} nA band")
    outside = np.nonzero((excess > 0) & (time >= edge))[0]
    if not len(outside):
        return 0.0
    last = int(outside[-1])
    before, after = excess[last], excess[last + 1]
    entry = time[last] + (time[last + 1] - time[last]) * before / (before - after)
    settled = max(0.0, entry - edge)
    window = time[-1] - edge
    if settled > (1 - tail) * window:
        raise ProbeError(f"the wave enters its band {1e9 * settled:.4g} ns after the edge, within the last "
                         f"{100 * tail:g} % of the {1e9 * window:.4g} ns window; lengthen the window")
    return float(settled)


def vector(waves, name, run):
    if name not in waves:
        raise ProbeError(f"run {run} returned no vector {name}")
    wave = np.asarray(waves[name], dtype=float)
    if wave.ndim != 1 or not len(wave) or not np.all(np.isfinite(wave)):
        raise ProbeError(f"run {run} vector {name} is empty or not finite")
    return wave


# CANDIDATES

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_group(where, group, device):
    """A group with its counts filled in, after checking its device and sizes."""
    if not isinstance(group, dict):
        raise ProbeError(f"{where} must be a dict of device, w, l, series and fingers")
    for key in ("device", "w", "l"):
        if key not in group:
            raise ProbeError(f"{where} has no {key}")
    if group["device"] not in DEVICES:
        raise ProbeError(f"{where}.device is {group['device']!r}, not one of {', '.join(DEVICES)}")
    if group["device"] != device:
        raise ProbeError(f"{where}.device is {group['device']} where the probe's circuit needs {device}")
    for key in ("w", "l"):
        if not is_number(group[key]) or group[key] <= 0:
            raise ProbeError(f"{where}.{key} is {group[key]!r}, not a positive number in um")
    counts = {}
    for key in ("series", "fingers"):
        count = group.get(key, 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ProbeError(f"{where}.{key} is {count!r}, not a positive integer")
        counts[key] = count
    return {"device": group["device"], "w": round(float(group["w"]), 6), "l": round(float(group["l"]), 6), **counts}


def check_candidate(candidate, form):
    """The groups and values that the form's deck reads, checked."""
    if not isinstance(candidate, dict):
        raise ProbeError("a candidate must be a dict")
    if candidate.get("form") != form:
        raise ProbeError(f"candidate form is {candidate.get('form')!r} where {form!r} is needed")
    checked = {}
    for key in (*GROUPS[form], *VALUES[form]):
        if key not in candidate:
            raise ProbeError(f"{form} candidate has no {key}")
    for key, device in GROUPS[form].items():
        checked[key] = check_group(f"{form}.{key}", candidate[key], device)
    for key in VALUES[form]:
        value = candidate[key]
        if not is_number(value) or value <= 0:
            raise ProbeError(f"{form}.{key} is {value!r}, not a positive number")
        checked[key] = value
    references = candidate.get("references")
    if form == "follower_bank" and (not isinstance(references, int) or isinstance(references, bool)):
        raise ProbeError(f"follower_bank.references is {references!r}, not a whole number")
    return checked


def scaled(group, factor, floor=None):
    """A group's width times factor. Without a floor a width below the kit's minimum raises."""
    width = round(group["w"] * factor, 6)
    if floor is not None:
        width = max(width, floor)
    elif width < MINIMUM_W:
        raise ProbeError(f"a {factor:g} copy of a {group['w']:g} um finger is {width:g} um, "
                         f"below the kit's {MINIMUM_W:g} um")
    return {**group, "w": width}


def corner_of(name, limits=LIMITS):
    return pick_corners(read_corners(limits), [name], limits)[0]


# DECKS

def piecewise(points, scale=1.0):
    """A source value: a constant for one point, else a PWL of (time, value) points times scale."""
    if len(points) == 1:
        return f"{scale * points[0][1]:.9g}"
    return "PWL(" + " ".join(f"{moment:.9g} {scale * value:.9g}" for moment, value in points) + ")"


def transient(stop, max_step):
    return [".option method=gear maxord=2", f".tran {max_step:.6g} {stop:.9g} 0 {max_step:.6g}"]


def render(form, **values):
    return ENVIRONMENT.get_template(TEMPLATES[form]).render(library=model_library(), **values)


def branch_stimulus(edge, vdd, window=WINDOW):
    if edge in STEPS:
        start, final = STEPS[edge]
        return Stimulus(((0, start), (EDGE, start), (EDGE + RAMP, final)), ((0, 0),), EDGE, final, EDGE + window)
    if edge == "from_zero":
        rise = DROP + HOLD
        points = ((0, WORKING_LEVEL), (DROP, WORKING_LEVEL), (DROP + RAMP, 0), (rise, 0), (rise + RAMP, WORKING_LEVEL))
        return Stimulus(points, ((0, 0),), rise, WORKING_LEVEL, rise + window)
    if edge == "wake":
        points = ((0, 0), (EDGE, 0), (EDGE + WAKE_RAMP, WORKING_LEVEL))
        return Stimulus(points, ((0, vdd), (EDGE, vdd), (EDGE + RAMP, 0)), EDGE, WORKING_LEVEL, EDGE + window)
    raise ProbeError(f"edge {edge!r} is not one of {', '.join(EDGES)}")


def branch_circuit(candidate):
    """The form, its checked values and its copies: the output copy and two quarter copies."""
    form = candidate.get("form") if isinstance(candidate, dict) else None
    if form not in ("plain", "follower"):
        raise ProbeError(f"branch candidate form is {form!r}, not plain or follower")
    values = check_candidate(candidate, form)
    mirror = values["mirror"]
    shares = candidate.get("copy_shares", (1.0, QUARTER, QUARTER))
    copies = [{"name": "out", "group": mirror}, {"name": "comparator", "group": scaled(mirror, shares[1])},
              {"name": "or_sum", "group": scaled(mirror, shares[2])}]
    if form == "follower":
        cascode = values["cascode"]
        copies[0]["cascode"] = cascode
        for copy, share in zip(copies[1:], shares[1:]):
            copy["cascode"] = scaled(cascode, share, floor=MINIMUM_W)
    return form, values, copies


def branch_runs(candidate, corner, edges=EDGES, window=WINDOW, max_step=MAX_STEP):
    """The DC sweep of the input and one transient run per edge, as (runs, stimulus of each edge)."""
    form, values, copies = branch_circuit(candidate)
    common = {**values, "copies": copies, "process": corner.process, "temp": f"{corner.temp:g}",
              "vdd": f"{corner.vdd:g}"}
    prefix = f"{form}_{corner.name}"
    # from the first step up, since the diode's node has no DC path at zero input and the solver can stop
    sweep = [f".dc IINPUT {SWEEP_STEP * IREF:.6g} {SWEEP_TOP * IREF:.6g} {SWEEP_STEP * IREF:.6g}"]
    runs = [Run(f"{prefix}_dc", render(form, title=f"{corner.name} DC sweep", input="0", pd="0",
                                       analysis=sweep, saves=["i(vout)", "v(sum)"], **common),
                ("i(i-sweep)", "i(vout)", "v(sum)"))]
    stimuli = {}
    for edge in edges:
        stimulus = branch_stimulus(edge, corner.vdd, window)
        stimuli[edge] = stimulus
        deck = render(form, title=f"{corner.name} {edge}", input=piecewise(stimulus.input, IREF),
                      pd=piecewise(stimulus.power_down), analysis=transient(stimulus.stop, max_step),
                      saves=["i(vout)", "v(sum)"], **common)
        runs.append(Run(f"{prefix}_{edge}", deck, ("time", "i(vout)")))
    return runs, stimuli


def bank_runs(bank, corner, window=BANK_WINDOW, max_step=MAX_STEP):
    """The bank's operating point awake and its wake from the en edge."""
    values = check_candidate(bank, "follower_bank")
    references = values["references"]
    common = {**values, "process": corner.process, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}"}
    saves = [*(f"i(vref{k})" for k in range(1, references + 1)), "v(line)", "v(a)"]
    operating = render("follower_bank", title=f"{corner.name} awake operating point", en=f"{corner.vdd:g}", enb="0",
                       reference=f"{IREF:.6g}", follower_bias=f"{values['follower_current']:.6g}",
                       analysis=[".op"], saves=saves, **common)
    stop = EDGE + window
    rise = ((0, 0), (EDGE, 0), (EDGE + RAMP, corner.vdd))
    fall = ((0, corner.vdd), (EDGE, corner.vdd), (EDGE + RAMP, 0))
    ramp = ((0, 0), (EDGE, 0), (EDGE + WAKE_RAMP, 1))
    wake = render("follower_bank", title=f"{corner.name} wake", en=piecewise(rise), enb=piecewise(fall),
                  reference=piecewise(ramp, IREF), follower_bias=piecewise(ramp, values["follower_current"]),
                  analysis=transient(stop, max_step), saves=saves, **common)
    prefix = f"follower_bank_{corner.name}"
    return [Run(f"{prefix}_op", operating, tuple(saves)), Run(f"{prefix}_wake", wake, ("time", "i(vref1)"))]


def pair_run(group, samples=PAIR_SAMPLES, temp=PAIR_TEMPERATURE, seed=PAIR_SEED):
    """Independent pairs of a diode-connected stack and its copy in the kit's mismatch section."""
    if not isinstance(group, dict):
        raise ProbeError("a pair group must be a dict of device, w, l, series and fingers")
    checked = check_group("pair", group, group.get("device"))
    if not isinstance(samples, int) or samples < 3:
        raise ProbeError(f"a pair run needs at least three samples, not {samples!r}")
    saves = [f"i(vcopy{k})" for k in range(1, samples + 1)]
    deck = ENVIRONMENT.get_template("frontier/pair.sp.j2").render(
        library=model_library(), section=PAIR_SECTION, temp=f"{temp:g}", vdd=f"{VDD:g}", seed=seed, samples=samples,
        group=checked, reference=f"{IREF:.6g}", analysis=[".op"], saves=saves)
    name = f"pair_{checked['device']}_w{checked['w']:g}_l{checked['l']:g}_s{checked['series']}_f{checked['fingers']}"
    return Run(name.replace(".", "p"), deck, tuple(saves))


# FIGURES

def sweep_target(levels, currents, level, run):
    """The output copy's DC current at an input level in I_ref, from the sweep."""
    at = np.nonzero(np.abs(levels - level) < 1e-6)[0]
    if not len(at):
        raise ProbeError(f"run {run} swept no input level of {level:g} I_ref")
    return float(currents[at[0]])


def branch_edges(candidate, corner_name, work, jobs=None, edges=EDGES, window=WINDOW, max_step=MAX_STEP,
                 limits=LIMITS):
    """Settling time in s of the output copy after each edge, keyed by edge, at one corner.

    Each edge settles to 1 % of I_ref around the copy's DC current at the final input. to_zero is timed
    until the copy falls below 1.0 I_ref."""
    return branch_figures(candidate, corner_name, work, jobs, edges, window, max_step, limits)[0]


def branch_figures(candidate, corner_name, work, jobs=None, edges=EDGES, window=WINDOW, max_step=MAX_STEP,
                   limits=LIMITS):
    """The edges of branch_edges, and the pin's voltage at 2 I_ref from the DC sweep."""
    corner = corner_of(corner_name, limits)
    runs, stimuli = branch_runs(candidate, corner, edges, window, max_step)
    waves = simulate_all(runs, work, jobs, label="probes")
    sweep = runs[0].name
    levels = vector(waves[sweep], "i(i-sweep)", sweep) / IREF
    dc = vector(waves[sweep], "i(vout)", sweep)
    figures = {}
    for run, edge in zip(runs[1:], edges):
        time = vector(waves[run.name], "time", run.name)
        current = vector(waves[run.name], "i(vout)", run.name)
        stimulus = stimuli[edge]
        if edge == "to_zero":
            target, band = 0.0, ZERO_THRESHOLD * IREF
        else:
            target, band = sweep_target(levels, dc, stimulus.final, sweep), BRANCH_BAND * IREF
        try:
            figures[edge] = settling_time(time, current, stimulus.edge, target, band)
        except ProbeError as error:
            raise ProbeError(f"run {run.name}: {error}") from None
    pin = sweep_target(levels, vector(waves[sweep], "v(sum)", sweep), SWEEP_TOP, sweep)
    return figures, pin


def bank_wake(bank, corner_name, work, jobs=None, window=BANK_WINDOW, max_step=MAX_STEP, limits=LIMITS):
    """The bank's wake in s, from the en edge until the first reference is within 0.25 % of I_ref of its
    awake DC current, with the DC reference currents in A, their ratios to I_ref and the line in V."""
    corner = corner_of(corner_name, limits)
    operating, wake = bank_runs(bank, corner, window, max_step)
    waves = simulate_all([operating, wake], work, jobs, label="probes")
    awake = waves[operating.name]
    currents = tuple(float(vector(awake, f"i(vref{k})", operating.name)[0]) for k in range(1, bank["references"] + 1))
    time = vector(waves[wake.name], "time", wake.name)
    current = vector(waves[wake.name], "i(vref1)", wake.name)
    try:
        seconds = settling_time(time, current, EDGE, currents[0], BANK_BAND * IREF)
    except ProbeError as error:
        raise ProbeError(f"run {wake.name}: {error}") from None
    return {
        "wake": seconds,
        "references": currents,
        "ratios": tuple(current / IREF for current in currents),
        "line": float(vector(awake, "v(line)", operating.name)[0]),
    }


def pair_sigma(group, work, samples=PAIR_SAMPLES, temp=PAIR_TEMPERATURE, seed=PAIR_SEED):
    """Sigma in % of a copy's current error against its diode's, (I_copy - I_diode) / I_diode, over the samples."""
    run = pair_run(group, samples, temp, seed)
    waves = simulate_all([run], work, 1, label="probes")[run.name]
    errors = np.array([vector(waves, f"i(vcopy{k})", run.name)[0] / IREF - 1 for k in range(1, samples + 1)])
    return float(100 * np.std(errors, ddof=1))
