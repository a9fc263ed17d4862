import math
from pathlib import Path

import pytest

from decks import NUMBER, library, printed, run

REPO = Path(__file__).resolve().parents[1]
STEP = (REPO / "benches/or_branch/step.sp").read_text()
EDGES = {"9_to_7": (9, 7), "7_to_9": (7, 9), "9_to_16": (9, 16), "16_to_9": (16, 9), "0_to_9": (0, 9)}
SETTLING = [f"settle_{edge}_ns" for edge in EDGES] + ["settle_9_to_0_ns"]
FIGURES = ["ratio_pct", "pin_16_v", "wake_ns", *SETTLING, "settle_ns"]
IREF = 1e-6
BAND = 0.01 * IREF
WINDOW_NS = 2000
# the late error appears 1.5 us into the window of the step from 0 to 9
LATE = 15.5e-6

# A behavioural stand-in for the branch. It holds sum at pin through rpin, reads x + w there, and
# sinks from y a copy of it through a first-order lag whose time constant is tau_rise while x + w
# rises and tau_fall while it falls. The copy is scaled by a wake factor that follows en with
# tau_wake, so that it is zero in power-down. A static error of offset + gain * (x + w) and an extra
# current that appears at late ride on the copy. s_a is high while the copy stands above threshold,
# in units of I_ref, and crosses half the supply exactly there. The reference pin passes straight to
# y, as the branch's output pair does.
BRANCH = """\
.subckt or_branch sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss
VREAD sum read 0
RPIN read pinned {rpin}
VPIN pinned vss {pin}
BTARGET target 0 V = i(VREAD) * 1e6
BCHARGE 0 state I = (v(target) - v(state)) / (v(target) > v(state) ? {tau_rise} : {tau_fall}) * 1e-12
CSTATE state 0 1e-12
BWAKE 0 awake I = (v(en) / 1.8 - v(awake)) / {tau_wake} * 1e-12
CWAKE awake 0 1e-12
BCOPY y 0 I = v(state) * v(awake) * 1e-6 * (1 + {gain}) + {offset}
ILATE y 0 PWL(0 0 {late} 0 {edge} {extra})
VPASS ref y 0
BSA s_a vss V = 0.9 * (1 + tanh((v(state) * v(awake) - {threshold}) / 0.001))
BSAB s_ab vss V = 1.8 - v(s_a)
RVCAS vcas vss 1meg
.ends
"""

# A stand-in for the bank: fixed biases, and iref held. The kick's latch and the cascode gate exist
# so that the bench's guesses land.
BANK = """\
.subckt or_refbank iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss
VHOLD iref vss 0.5
VBANK bank vss 0.5
VVRN vrn vss 0.9
VVCASP vcasp vss 0.4
RRELEASED released 0 1meg
RKICK kick 0 1meg
RVCASR vcasr 0 1meg
.ends
"""


def deck(name, tau_rise=100e-9, tau_fall=100e-9, tau_wake=100e-9, threshold=0.125, gain=0.0, offset=0.0, late=1.0,
         extra=0.0, pin=0.9, rpin=1.0, bench=STEP):
    branch = BRANCH.format(
        tau_rise=tau_rise, tau_fall=tau_fall, tau_wake=tau_wake, threshold=threshold, gain=gain, offset=offset,
        late=late, edge=late + 1e-9, extra=extra, pin=pin, rpin=rpin,
    )
    return f"* step, {name}\n{library()}.param vdd = 1.8\n.param iref = {IREF}\n{branch}{BANK}" + bench.split("\n", 1)[1]


def step(folder, name, **stand_in):
    return run(folder / name, deck(name, **stand_in), FIGURES)


def lag_ns(tau, before, after):
    """Hand settling time of a first-order lag from before to after units of I_ref/8."""
    return tau * math.log(abs(after - before) * IREF / 8 / BAND) * 1e9


def fall_ns(tau, threshold):
    """Hand time for a lag from 9 units to 0 to pass threshold, in units of I_ref."""
    return tau * math.log(9 / 8 / threshold) * 1e9


@pytest.fixture(scope="module")
def lag(tmp_path_factory):
    # A wake of 300 ns is over long before the first step at 4 us. A slower one would still be moving
    # then and shorten the step from 9 to 7.
    return step(tmp_path_factory.mktemp("lag"), "lag", tau_wake=300e-9)


@pytest.fixture(scope="module")
def gain(tmp_path_factory):
    # error of 0.2 % of x + w: 0.025, 0.2 and 0.4 % of I_ref at 1, 8 and 16 units
    return step(tmp_path_factory.mktemp("gain"), "gain", gain=0.002)


# SETTLING AGAINST A HAND CALCULATION

def test_each_edge_settles_as_a_first_order_lag(lag):
    for edge, (before, after) in EDGES.items():
        assert lag[f"settle_{edge}_ns"] == pytest.approx(lag_ns(100e-9, before, after), rel=0.02), edge
    # the step to 0 ends as s_a falls, long before the copy would reach the band around zero
    assert lag["settle_9_to_0_ns"] == pytest.approx(fall_ns(100e-9, 0.125), rel=0.02)
    assert lag["settle_9_to_0_ns"] < 0.5 * lag_ns(100e-9, 9, 0)


def test_wake_is_printed_apart_from_the_steps(lag):
    assert lag["wake_ns"] == pytest.approx(lag_ns(300e-9, 0, 9), rel=0.02)
    assert lag["settle_ns"] == max(lag[name] for name in SETTLING)
    assert lag["settle_ns"] == pytest.approx(lag_ns(100e-9, 0, 9), rel=0.02)


# WORST EDGE IN EVERY ORDER

def test_worst_edge_is_the_slow_fall(tmp_path):
    figures = step(tmp_path, "slow_fall", tau_rise=50e-9, tau_fall=150e-9)
    assert figures["settle_ns"] == figures["settle_16_to_9_ns"]
    assert figures["settle_ns"] == pytest.approx(lag_ns(150e-9, 16, 9), rel=0.02)
    assert figures["settle_0_to_9_ns"] == pytest.approx(lag_ns(50e-9, 0, 9), rel=0.02)


def test_worst_edge_is_the_slow_rise(tmp_path):
    figures = step(tmp_path, "slow_rise", tau_rise=150e-9, tau_fall=50e-9)
    assert figures["settle_ns"] == figures["settle_0_to_9_ns"]
    assert figures["settle_ns"] == pytest.approx(lag_ns(150e-9, 0, 9), rel=0.02)
    assert figures["settle_16_to_9_ns"] == pytest.approx(lag_ns(50e-9, 16, 9), rel=0.02)


def test_worst_edge_is_the_late_comparator(tmp_path):
    # s_a falls at 5 nA on the way to zero, later than the copy settles from 16 to 9
    figures = step(tmp_path, "late_comparator", tau_rise=50e-9, tau_fall=150e-9, threshold=0.005)
    assert figures["settle_ns"] == figures["settle_9_to_0_ns"]
    assert figures["settle_ns"] == pytest.approx(fall_ns(150e-9, 0.005), rel=0.02)
    assert figures["settle_16_to_9_ns"] < figures["settle_ns"]


# BAND AROUND THE OPERATING POINT

def test_a_late_error_just_inside_the_band_settles(tmp_path):
    figures = step(tmp_path, "inside", late=LATE, extra=0.99 * BAND)
    assert figures["settle_0_to_9_ns"] == pytest.approx(lag_ns(100e-9, 0, 9), rel=0.02)


def test_a_late_error_just_past_the_band_takes_the_window(tmp_path):
    figures = step(tmp_path, "past", late=LATE, extra=1.01 * BAND)
    assert figures["settle_0_to_9_ns"] > 0.99 * WINDOW_NS


# RATIO AND PIN

def test_ratio_is_the_worst_point_at_full_scale(gain):
    assert gain["ratio_pct"] == pytest.approx(0.4, rel=0.02)


def test_ratio_is_the_worst_point_at_low_scale(tmp_path):
    # offset of +0.3 % of I_ref with a gain of -0.1 %: 0.2875, 0.2 and 0.1 % of I_ref
    figures = step(tmp_path, "offset", gain=-0.001, offset=0.003 * IREF)
    assert figures["ratio_pct"] == pytest.approx(0.2875, rel=0.02)


def test_pin_is_read_at_sixteen_units(tmp_path):
    # 100 kohm under the pin lifts it 0.2 V at 2 I_ref, and 0.1125 V at the 9 units of the steps
    figures = step(tmp_path, "pin", pin=0.9, rpin=100e3)
    assert figures["pin_16_v"] == pytest.approx(0.9 + 100e3 * 2 * IREF, abs=0.005)


# FAILURES

def test_a_branch_that_never_moves_fails(tmp_path):
    # the copy holds its start, so each falling edge never enters its band, each rising edge never
    # leaves it, s_a never falls and the worst edge is no number
    texts = printed(tmp_path / "stuck", deck("stuck", tau_rise=1.0, tau_fall=1.0))
    assert float(texts["settle_9_to_7_ns"]) > 0.99 * WINDOW_NS
    assert float(texts["settle_7_to_9_ns"]) < 0
    assert not NUMBER.fullmatch(texts["settle_9_to_0_ns"])
    assert not NUMBER.fullmatch(texts["settle_ns"])


def test_a_comparator_that_never_falls_fails(tmp_path):
    texts = printed(tmp_path / "high", deck("high", threshold=-1.0))
    assert float(texts["settle_0_to_9_ns"]) == pytest.approx(lag_ns(100e-9, 0, 9), rel=0.02)
    assert not NUMBER.fullmatch(texts["settle_9_to_0_ns"])
    assert not NUMBER.fullmatch(texts["settle_ns"])


def test_a_bench_that_leaves_out_a_figure_fails(tmp_path):
    silent = STEP.replace('echo "wake_ns = $&wake"\n', "")
    assert silent != STEP
    with pytest.raises(RuntimeError, match="printed no figure wake_ns"):
        run(tmp_path / "silent", deck("silent", bench=silent), FIGURES)


def test_a_deck_without_a_branch_fails(tmp_path):
    text = f"* no branch\n{library()}.param vdd = 1.8\n.param iref = {IREF}\n{BANK}" + STEP.split("\n", 1)[1]
    with pytest.raises(RuntimeError):
        run(tmp_path / "none", text, FIGURES)


# BENCH SOURCES

def test_offset_bench_units_leave_the_ratio_unchanged(tmp_path, gain):
    # the ratio is read against the delivered x + w, so bench units 5 % wide move x + w and the copy
    # together (design review, third round, R3)
    wide = STEP.replace("XU1_1 s1 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2", "XU1_1 s1 bd bench bench sky130_fd_pr__pfet_01v8 W=2.1 L=2")
    assert wide != STEP
    offset = step(tmp_path, "offset_units", gain=0.002, bench=wide)
    assert offset["ratio_pct"] == pytest.approx(gain["ratio_pct"], rel=0.02)
