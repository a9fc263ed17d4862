import math
import re
import tomllib
from pathlib import Path

import pytest

from decks import library, run

REPO = Path(__file__).resolve().parents[1]
WAKE = (REPO / "benches/or_refbank/wake.sp").read_text()
FIGURES = ["powerdown_na", "ratio_pct", "supply_ua", "wake_ns", "early_pct", "startup_ns"]
OUTPUTS = ("r1", "r2", "r3", "r4", "t")
IREF = 1e-6
RAMP = 100e-9
BAND = 0.0025 * IREF
WINDOW_NS = 10000
# long beside the delay of the bench's I_ref sink as it leaves zero current
TAU = 400e-9
# settled long before 1.5 us
FAST = {output: 50e-9 for output in OUTPUTS}

# A behavioural stand-in for the bank. It holds iref at 0.5 V, reads I_ref there, and sources each
# reference from vdd as a first-order lag of I_ref with its own time constant and gain error, all
# gated by a factor that can hold the references back until 1.6 us. An extra current appears on r4 at
# late, and leak flows from vdd to vss while en is low. The kick rises after en and falls at release,
# and stands at held_kick in an operating point. The latch's other node and the cascode gate exist so
# that the bench's guesses land.
BANK = """\
.subckt or_refbank iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss
VHOLD hold vss 0.5
VREAD hold iref 0
BTARGET target 0 V = i(VREAD) * 1e6 * (v(en) > 0.9 ? 1 : 0)
VGATE gate 0 PWL(0 1 1n {held} 1.5u {early} 1.6u 1)
{outputs}
ILATE vdd r4 PWL(0 0 {late} 0 {edge} {extra})
BLEAK vdd vss I = v(en) > 0.9 ? 0 : {leak}
RBANK bank vss 1meg
RVRN vrn vss 1meg
RVCASP vcasp vss 1meg
RRELEASED released 0 1meg
VKICK kick 0 dc {held_kick} PWL(0 0 10n 1.8 {release} 1.8 {fall} 0)
RVCASR vcasr 0 1meg
.ends
"""
OUTPUT = """\
BCHARGE_{name} 0 state_{name} I = (v(target) - v(state_{name})) / {tau} * 1e-12
CSTATE_{name} state_{name} 0 1e-12
BOUT_{name} vdd {name} I = v(state_{name}) * v(gate) * 1e-6 * (1 + {gain})"""
# A stub of the branch that loads none of the bank's lines, and takes its input current into a resistor
BRANCH = """\
.subckt or_branch sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss
RSUM sum vss 1k
RVCAS vcas vss 1meg
RSA s_a vss 1meg
RSAB s_ab vss 1meg
.ends
"""


def wake(
    tmp_path, name, taus=None, gains=None, held=1.0, early=1.0, late=1.0, extra=0.0, leak=0.0, release=300e-9,
    held_kick=0.0, bench=WAKE, figures=FIGURES,
):
    taus = {output: TAU for output in OUTPUTS} | (taus or {})
    gains = {output: 0.0 for output in OUTPUTS} | (gains or {})
    outputs = "\n".join(OUTPUT.format(name=output, tau=taus[output], gain=gains[output]) for output in OUTPUTS)
    bank = BANK.format(
        outputs=outputs, held=held, early=early, late=late, edge=late + 1e-9, extra=extra, leak=leak,
        release=release, fall=release + 1e-9, held_kick=held_kick,
    )
    deck = f"* wake, {name}\n{library()}.param vdd = 1.8\n.param iref = {IREF}\n{bank}{BRANCH}" + bench.split("\n", 1)[1]
    return run(tmp_path / name, deck, figures)


def lag_ns(tau):
    """Hand wake time of a first-order lag of I_ref, which ramps over RAMP, into the band."""
    error = IREF / RAMP * tau * (1 - math.exp(-RAMP / tau))
    return (RAMP + tau * math.log(error / BAND)) * 1e9


# WAKE AGAINST A HAND CALCULATION

def test_wake_of_a_first_order_lag(tmp_path):
    figures = wake(tmp_path, "lag")
    assert figures["wake_ns"] == pytest.approx(lag_ns(TAU), rel=0.05)
    assert figures["early_pct"] == pytest.approx(100 * (1 - math.exp(-(1.5e-6 - RAMP / 2) / TAU)), abs=2)


# SLOWEST REFERENCE IN BOTH ORDERS

def test_wake_is_the_slowest_first_reference(tmp_path):
    figures = wake(tmp_path, "slow_first", taus={"r1": 800e-9, "t": 300e-9})
    assert figures["wake_ns"] == pytest.approx(lag_ns(800e-9), rel=0.05)


def test_wake_is_the_slowest_last_reference(tmp_path):
    figures = wake(tmp_path, "slow_last", taus={"r1": 300e-9, "t": 800e-9})
    assert figures["wake_ns"] == pytest.approx(lag_ns(800e-9), rel=0.05)


# BAND AROUND THE OPERATING POINT

def test_a_late_error_just_inside_the_band_settles(tmp_path):
    figures = wake(tmp_path, "inside", late=6e-6, extra=0.95 * BAND)
    assert figures["wake_ns"] == pytest.approx(lag_ns(TAU), rel=0.05)


def test_a_late_error_just_past_the_band_takes_the_window(tmp_path):
    figures = wake(tmp_path, "past", late=6e-6, extra=1.05 * BAND)
    assert figures["wake_ns"] > 0.99 * WINDOW_NS


# LEAVING THE ZERO STATE

def test_a_dead_bank_fails(tmp_path):
    figures = wake(tmp_path, "dead", held=0.0, early=0.0)
    assert figures["ratio_pct"] == pytest.approx(0, abs=0.01)
    assert figures["wake_ns"] == WINDOW_NS
    assert figures["early_pct"] == pytest.approx(0, abs=0.01)


def test_a_bank_just_below_a_tenth_at_one_and_a_half_microseconds_fails(tmp_path):
    figures = wake(tmp_path, "below", taus=FAST, held=0.0, early=0.09)
    assert figures["early_pct"] == pytest.approx(9, abs=0.1)
    assert figures["wake_ns"] == WINDOW_NS


def test_a_bank_just_above_a_tenth_at_one_and_a_half_microseconds_wakes(tmp_path):
    # the gate reaches 1 at 1.6 us, when the lags have long settled
    figures = wake(tmp_path, "above", taus=FAST, held=0.0, early=0.11)
    assert figures["early_pct"] == pytest.approx(11, abs=0.1)
    assert figures["wake_ns"] == pytest.approx(1600, abs=10)


# RATIO

def test_ratio_is_the_worst_reference_first(tmp_path):
    figures = wake(tmp_path, "gain_first", gains={"r2": 0.005, "t": -0.002})
    assert figures["ratio_pct"] == pytest.approx(0.5, rel=0.02)


def test_ratio_is_the_worst_reference_last(tmp_path):
    figures = wake(tmp_path, "gain_last", gains={"r2": 0.002, "t": -0.005})
    assert figures["ratio_pct"] == pytest.approx(0.5, rel=0.02)


def test_a_bank_off_its_operating_point_takes_the_window(tmp_path):
    # a reference 1.1 % off is not the working operating point, 0.9 % still is
    assert wake(tmp_path, "off", gains={"r3": 0.011})["wake_ns"] == WINDOW_NS
    assert wake(tmp_path, "near", gains={"r3": 0.009})["wake_ns"] == pytest.approx(lag_ns(TAU), rel=0.05)


# POWER-DOWN

def test_powerdown_reads_the_supply_with_en_low(tmp_path):
    assert wake(tmp_path, "leak", leak=15e-9)["powerdown_na"] == pytest.approx(15, rel=0.01)


def test_powerdown_with_en_high_reads_the_working_supply(tmp_path):
    on = WAKE.replace("alter ven dc = 0\nalter venb dc = 1.8\nalter iramp dc = 0\n", "")
    assert on != WAKE
    # five references of 1 uA from vdd
    assert wake(tmp_path, "on", leak=15e-9, bench=on)["powerdown_na"] == pytest.approx(5000, rel=0.01)


def test_supply_reads_the_references_with_en_high(tmp_path):
    # five references of 1 uA, one of them 2 % high, and no leak with en high; the bench's NMOS sink
    # delivers I_ref within 1 %
    assert wake(tmp_path, "supply", gains={"r4": 0.02}, leak=15e-9)["supply_ua"] == pytest.approx(5.02, rel=0.01)


# START-UP

def test_startup_is_the_fall_of_the_kick(tmp_path):
    assert wake(tmp_path, "release", release=700e-9)["startup_ns"] == pytest.approx(700.5, abs=2)


def test_a_startup_that_never_lets_go_prints_no_figure_but_keeps_the_others(tmp_path):
    judged = [name for name in FIGURES if name != "startup_ns"]
    figures = wake(tmp_path, "held_on", release=50e-6, figures=judged)
    assert figures["wake_ns"] == pytest.approx(lag_ns(TAU), rel=0.05)
    with pytest.raises(RuntimeError):
        wake(tmp_path, "held_on_again", release=50e-6)


def test_a_kick_just_below_its_trip_in_the_operating_point_is_released(tmp_path):
    assert wake(tmp_path, "released", held_kick=0.89)["wake_ns"] == pytest.approx(lag_ns(TAU), rel=0.05)


def test_a_kick_just_above_its_trip_in_the_operating_point_takes_the_window(tmp_path):
    # the references stand at I_ref, but an operating point with the kick on is not the working one
    figures = wake(tmp_path, "kicking", held_kick=0.91)
    assert figures["ratio_pct"] == pytest.approx(0, abs=0.01)
    assert figures["wake_ns"] == WINDOW_NS


# FAILURES

def test_a_deck_without_a_bank_fails(tmp_path):
    deck = f"* no bank\n{library()}.param vdd = 1.8\n.param iref = {IREF}\n{BRANCH}" + WAKE.split("\n", 1)[1]
    with pytest.raises(RuntimeError):
        run(tmp_path / "none", deck, FIGURES)


# THE NEURON'S DEVICES ON THE BANK'S LINES

NEURON_DEVICES = {"XNB": "bias_copy", "XNH": "bias_copy", "XNC_1": "references", "XNC_2": "references", "XNK": "cascode"}
BANK_DECKS = ["benches/or_refbank/wake.sp", "benches/review/bank_step.sp", "benches/review/bank_step_10n.sp",
              "benches/review/bank_no_kick.sp"]


def neuron_devices(text):
    return {name: (float(w), float(l)) for name, w, l in
            re.findall(r"^(XN[A-Z]+(?:_\d)?) .* W=([0-9.]+) L=([0-9.]+)$", text, re.M)}


@pytest.mark.parametrize("deck", BANK_DECKS)
def test_bench_devices_on_the_lines_are_the_neuron_s(deck):
    neuron = tomllib.loads((REPO / "designs/or_neuron/sizes.toml").read_text())["or_neuron"]
    found = neuron_devices((REPO / deck).read_text())
    assert set(found) == set(NEURON_DEVICES)
    for name, group in NEURON_DEVICES.items():
        assert found[name] == (neuron[group]["w"], neuron[group]["l"]), name


def test_a_stale_bench_device_shows():
    text = WAKE.replace("XNB hold bank bench bench sky130_fd_pr__pfet_01v8 W=0.6 L=20",
                        "XNB hold bank bench bench sky130_fd_pr__pfet_01v8 W=0.75 L=20")
    assert neuron_devices(text)["XNB"] == (0.75, 20.0)
    assert neuron_devices(text)["XNB"] != neuron_devices(WAKE)["XNB"]
