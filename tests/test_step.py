import math
from pathlib import Path

import pytest

from decks import library, run

REPO = Path(__file__).resolve().parents[1]
STEP = (REPO / "benches/or_branch/step.sp").read_text()
FIGURES = ["ratio_pct", "settle_7_to_9_ns", "settle_9_to_7_ns", "settle_9_to_0_ns", "settle_0_to_9_ns",
           "settle_15_to_16_ns", "settle_ns"]
IREF = 1e-6
BAND = 0.01 * IREF
SEGMENT_NS = 4000

# A behavioural stand-in for the branch. It holds sum at V_R,n, reads x + w there, and sinks from y a
# copy of it through a first-order lag whose time constant is tau_rise while x + w rises and
# tau_fall while it falls, plus a static error of offset + gain * (x + w) and an extra current that
# appears at late. The reference pin passes straight to y, as the branch's output pair does.
BRANCH = """\
.subckt or_branch sum sense y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high en en_b vdd vss
VREAD sum vrn 0
BTARGET target 0 V = i(VREAD) * 1e6
BCHARGE 0 state I = (v(target) - v(state)) / (v(target) > v(state) ? {tau_rise} : {tau_fall}) * 1e-12
CSTATE state 0 1e-12
BCOPY y 0 I = v(state) * 1e-6 * (1 + {gain}) + {offset}
ILATE y 0 PWL(0 0 {late} 0 {edge} {extra})
VPASS ref y 0
.ends
"""

# A stand-in for the bank: fixed biases, and iref held. The start-up's nodes exist so that the
# bench's guesses land.
BANK = """\
.subckt or_refbank iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss
VHOLD iref vss 0.5
VBANK bank vss 0.5
VVRN vrn vss 0.9
VVCASN vcasn vss 1.15
VVCASP vcasp vss 0.4
RRELEASED released 0 1meg
RHELD held 0 1meg
RARM arm 0 1meg
RFLAG flag 0 1meg
RFAST fast 0 1meg
.ends
"""


def step(tmp_path, name, tau_rise=50e-9, tau_fall=50e-9, gain=0.0, offset=0.0, late=1.0, extra=0.0, bench=STEP):
    branch = BRANCH.format(
        tau_rise=tau_rise, tau_fall=tau_fall, gain=gain, offset=offset, late=late, edge=late + 1e-9, extra=extra,
    )
    deck = f"* step, {name}\n{library()}.param vdd = 1.8\n.param iref = {IREF}\n{branch}{BANK}" + bench.split("\n", 1)[1]
    return run(tmp_path / name, deck, FIGURES)


def lag_ns(tau, before, after):
    """Hand settling time of a first-order lag from before to after units of I_ref/8."""
    return tau * math.log(abs(after - before) * IREF / 8 / BAND) * 1e9


# SETTLING AGAINST A HAND CALCULATION

def test_each_step_settles_as_a_first_order_lag(tmp_path):
    figures = step(tmp_path, "lag")
    for name, before, after in (("7_to_9", 7, 9), ("9_to_7", 9, 7), ("9_to_0", 9, 0), ("0_to_9", 0, 9), ("15_to_16", 15, 16)):
        assert figures[f"settle_{name}_ns"] == pytest.approx(lag_ns(50e-9, before, after), rel=0.05), name
    assert figures["settle_ns"] == pytest.approx(lag_ns(50e-9, 9, 0), rel=0.05)


# WORST STEP IN BOTH ORDERS

def test_worst_step_is_the_slow_fall(tmp_path):
    figures = step(tmp_path, "slow_fall", tau_rise=30e-9, tau_fall=150e-9)
    assert figures["settle_ns"] == figures["settle_9_to_0_ns"]
    assert figures["settle_ns"] == pytest.approx(lag_ns(150e-9, 9, 0), rel=0.05)
    assert figures["settle_0_to_9_ns"] == pytest.approx(lag_ns(30e-9, 0, 9), rel=0.05)


def test_worst_step_is_the_slow_rise(tmp_path):
    figures = step(tmp_path, "slow_rise", tau_rise=150e-9, tau_fall=30e-9)
    assert figures["settle_ns"] == figures["settle_0_to_9_ns"]
    assert figures["settle_ns"] == pytest.approx(lag_ns(150e-9, 0, 9), rel=0.05)


# BAND AROUND THE OPERATING POINT

def test_a_late_error_just_inside_the_band_settles(tmp_path):
    # 0.95 of the band appears 3.5 us into the 0 to 9 segment and stays
    figures = step(tmp_path, "inside", late=23.5e-6, extra=0.95 * BAND)
    assert figures["settle_0_to_9_ns"] == pytest.approx(lag_ns(50e-9, 0, 9), rel=0.05)


def test_a_late_error_just_past_the_band_takes_the_segment(tmp_path):
    figures = step(tmp_path, "past", late=23.5e-6, extra=1.05 * BAND)
    assert figures["settle_0_to_9_ns"] > 0.99 * SEGMENT_NS


# RATIO

def test_ratio_is_the_worst_point_at_full_scale(tmp_path):
    # error of 0.2 % of x + w: 0.025, 0.2 and 0.4 % of I_ref at 1, 8 and 16 units
    figures = step(tmp_path, "gain", gain=0.002)
    assert figures["ratio_pct"] == pytest.approx(0.4, rel=0.02)


def test_ratio_is_the_worst_point_at_low_scale(tmp_path):
    # offset of +0.3 % of I_ref with a gain of -0.1 %: 0.2875, 0.2 and 0.1 % of I_ref
    figures = step(tmp_path, "offset", gain=-0.001, offset=0.003 * IREF)
    assert figures["ratio_pct"] == pytest.approx(0.2875, rel=0.02)


# FAILURES

def test_a_branch_that_never_moves_fails(tmp_path):
    # the copy holds its start and never reaches the operating point, so every step takes the segment
    figures = step(tmp_path, "stuck", tau_rise=1.0, tau_fall=1.0)
    assert figures["settle_ns"] > 0.99 * SEGMENT_NS


def test_a_deck_without_a_branch_fails(tmp_path):
    deck = f"* no branch\n{library()}.param vdd = 1.8\n.param iref = {IREF}\n{BANK}" + STEP.split("\n", 1)[1]
    with pytest.raises(RuntimeError):
        run(tmp_path / "none", deck, FIGURES)


# BENCH SOURCES

def test_offset_bench_units_leave_the_ratio_unchanged(tmp_path):
    # the ratio is read against the delivered x + w, so bench units 5 % wide move x + w and the copy
    # together (design review, third round, R3)
    exact = step(tmp_path, "exact", gain=0.002)
    wide = STEP.replace("XU1_1 s1 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2", "XU1_1 s1 bd bench bench sky130_fd_pr__pfet_01v8 W=2.1 L=2")
    assert wide != STEP
    offset = step(tmp_path, "offset_units", gain=0.002, bench=wide)
    assert offset["ratio_pct"] == pytest.approx(exact["ratio_pct"], rel=0.02)
