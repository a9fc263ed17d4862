import math
import re
import subprocess
from pathlib import Path

import pytest

from decks import library

REPO = Path(__file__).resolve().parents[1]
RUN = REPO / "benches/review/run"
LIBRARY = library()


def review(deck, *corners):
    result = subprocess.run([str(RUN), str(deck), *corners], capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout


def figures(output):
    return {name: float(value) for name, value in re.findall(r"([a-z_]+) = (\S+)", output)}


def operating_point(tmp_path, body, prints):
    deck = tmp_path / "second.sp"
    echoes = "\n".join(f'echo "{name} = $&{expression}"' for name, expression in prints.items())
    deck.write_text(f"* second simulation\n{LIBRARY}{body}\n.control\nop\n{echoes}\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    return figures(output)


# FAILURES

def test_missing_deck_fails(tmp_path):
    code, output = review(tmp_path / "none.sp")
    assert code != 0 and "no deck" in output


def test_deck_without_figures_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text("* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    code, output = review(deck)
    assert code != 0 and "printed no figure" in output


def test_deck_with_a_failed_measure_fails(tmp_path):
    deck = tmp_path / "failed.sp"
    deck.write_text('* failed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho "good = 1.5"\necho "tail_ns = "\n.endc\n.end\n')
    code, output = review(deck)
    assert code != 0 and "without a number" in output


def test_odd_corner_arguments_fail():
    code, output = review(REPO / "benches/review/bank_ratio.sp", "tt", "27", "ss")
    assert code != 0 and "pairs" in output


# FIGURES AGAINST A SECOND SIMULATION OR A HAND CALCULATION

def test_bank_ratio_against_source_currents(tmp_path):
    code, output = review(REPO / "benches/review/bank_ratio.sp", "tt", "27")
    assert code == 0
    reported = figures(output)
    # the same structures, with each device group fed from its own supply source
    unit = "sky130_fd_pr__pfet_01v8 W=4 L=20"
    body = "\n".join([
        "VDIODE vd 0 1.8", "VCOPY vc 0 1.8", "IPLAN plan 0 1u",
        *[f"XA{k} m plan vd vd {unit}" for k in range(4)],
        *[f"XB{k} plan plan m vd {unit}" for k in range(4)],
        *[f"XC{k} out plan vc vc {unit}" for k in range(2)],
        "VOUT out 0 0.5",
    ])
    second = operating_point(tmp_path, body, {"copy": "i(vcopy)", "diode": "i(vdiode)"})
    error = 100 * (second["copy"] / second["diode"] - 1)
    assert reported["plan_copy_error_pct"] == pytest.approx(error, abs=0.1)
    assert reported["plan_copy_error_pct"] > 1.0
    assert abs(reported["same_structure_copy_error_pct"]) < 0.1


def test_low_y_tail_against_a_hand_calculation(tmp_path):
    # With 10 pF on the node, C dV/dt = -I and dI = g_m dV give t = C / (g_m/I_D) (1/I1 - 1/I0)
    # while g_m/I_D stays near its value at the end, 10 nA, where the tail spends most of its time.
    text = (REPO / "benches/review/low_y_tail.sp").read_text()
    text = text.replace("VREAD vdd source 0\n", "VREAD vdd source 0\nCLOAD y 0 10p\n")
    text = text.replace("tran 1n 6u", "tran 10n 80u")
    deck = tmp_path / "low_y_tail_10p.sp"
    deck.write_text(text)
    code, output = review(deck, "tt", "27")
    assert code == 0

    sweep = tmp_path / "gmid.sp"
    sweep.write_text(
        f"* load g_m/I_D at 10 nA\n{LIBRARY}VDD vdd 0 1.8\n"
        "XLOAD g g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=20\nIY g 0 10n\n"
        ".control\ndc IY 9.5n 10.5n 0.5n\nlet slope = deriv(v(g))\n"
        'let gmid = -1 / (slope[1] * 10n)\necho "gmid = $&gmid"\n.endc\n.end\n'
    )
    gmid = figures(subprocess.run(["ngspice", "-b", sweep.name], cwd=tmp_path, capture_output=True, text=True).stdout)["gmid"]
    assert 10 < gmid < 30
    hand = 10e-12 / gmid * (1 / 10e-9 - 1 / 125e-9) * 1e9
    assert figures(output)["tail_ns"] == pytest.approx(hand, rel=0.2)


# BANK DECKS AGAINST HAND CALCULATIONS

def with_cells(tmp_path, deck_name, cells):
    """A copy of a review deck that includes behavioural cells in place of the netlists it includes,
    each cell keyed by the path the deck names."""
    text = (REPO / "benches/review" / deck_name).read_text()
    for built, (name, ports, body) in cells.items():
        cell = tmp_path / f"{name}.spice"
        cell.write_text(f".subckt {name} {ports}\n{body}.ends\n")
        assert built in text
        text = text.replace(built, str(cell))
    deck = tmp_path / deck_name
    deck.write_text(text)
    return deck


BUILT_BANK = "REPO/build/netlist/or_refbank.spice"
BUILT_BRANCH = "REPO/build/netlist/or_branch.spice"
# the run script's copy of the built bank without its kick
NO_KICK = "FOLDER/or_refbank_without_kick.spice"
OUTPUTS = ("r1", "r2", "r3", "r4", "t")
BANK_PORTS = "iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss"
# iref held and read, bias lines at unequal voltages, and the kick's latch and the cascode gate, so
# that the decks' guesses land
BANK = (
    "VHOLD hold vss 0.9\nVREAD hold iref 0\nBTARGET target 0 V = i(VREAD) * 1e6\n"
    "VBANK bank vss 0.35\nVVRN vrn vss 0.6\nVVCASP vcasp vss 1.15\n"
    "RRELEASED released vss 1meg\nRKICK kick vss 1meg\nRVCASR vcasr vss 1meg\n"
)
# A first-order lag of I_ref with time constant tau, or a second-order one at omega with damping zeta
LAG = """\
BSTATE_{name} 0 state_{name} I = (v(target) - v(state_{name})) / {tau} * 1e-12
CSTATE_{name} state_{name} 0 1e-12
BOUT_{name} vdd {name} I = v(state_{name}) * 1e-6
"""
RINGING = """\
BSTATE_{name} 0 state_{name} I = {omega} * v(speed_{name}) * 1e-12
CSTATE_{name} state_{name} 0 1e-12
BSPEED_{name} 0 speed_{name} I = {omega} * (v(target) - v(state_{name}) - 2 * {zeta} * v(speed_{name})) * 1e-12
CSPEED_{name} speed_{name} 0 1e-12
BOUT_{name} vdd {name} I = v(state_{name}) * 1e-6
"""
# A stub of the branch that loads none of the bank's lines
BRANCH = (
    "or_branch", "sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss",
    "RSUM sum vss 1k\nRVCAS vcas vss 1meg\nRSA s_a vss 1meg\nRSAB s_ab vss 1meg\n",
)
TAU = 200e-9
OMEGA = 1e7


def bank_step(tmp_path, name, taus=None, zetas=None):
    """bank_step.sp's figures on references that lag I_ref, each with its own tau, or ringing with its zeta."""
    taus = {output: TAU for output in OUTPUTS} | (taus or {})
    outputs = "".join(RINGING.format(name=output, omega=OMEGA, zeta=zetas[output]) if output in (zetas or {})
                      else LAG.format(name=output, tau=taus[output]) for output in OUTPUTS)
    folder = tmp_path / name
    folder.mkdir()
    cells = {BUILT_BANK: ("or_refbank", BANK_PORTS, BANK + outputs), BUILT_BRANCH: BRANCH}
    deck = with_cells(folder, "bank_step.sp", cells)
    code, output = review(deck, "tt", "27")
    assert code == 0, output
    return figures(output)


def settle_ns(tau):
    """Hand settling of a first-order lag into 0.25 % of its final value after the worst 10 % step, from
    I_ref down to 0.9 I_ref. The deck's 10 ns ramp adds about 5 ns."""
    return tau * math.log(0.1 / (0.0025 * 0.9)) * 1e9


def test_bank_step_of_a_first_order_lag(tmp_path):
    reported = bank_step(tmp_path, "lag")
    assert reported["settle_ns"] == pytest.approx(settle_ns(TAU), rel=0.05)
    assert reported["overshoot_pct"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("slow", ["r1", "t"])
def test_bank_step_settles_with_the_slowest_reference(tmp_path, slow):
    reported = bank_step(tmp_path, slow, taus={slow: 2 * TAU})
    assert reported["settle_ns"] == pytest.approx(settle_ns(2 * TAU), rel=0.05)


@pytest.mark.parametrize("ringing, damped", [("r1", "t"), ("t", "r1")])
def test_bank_step_overshoot_is_the_most_ringing_reference(tmp_path, ringing, damped):
    # zeta of 0.3 overshoots by 37 %, and 0.6 by 9.5 %
    reported = bank_step(tmp_path, ringing, zetas={ringing: 0.3, damped: 0.6})
    assert reported["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.3 ** 2)), abs=2)


def test_bank_no_kick_of_a_bank_that_stays_at_zero(tmp_path):
    cells = {NO_KICK: ("or_refbank_without_kick", BANK_PORTS, BANK), BUILT_BRANCH: BRANCH}
    code, output = review(with_cells(tmp_path, "bank_no_kick.sp", cells), "tt", "27")
    assert code == 0, output
    reported = figures(output)
    assert reported["reference_pct"] == pytest.approx(0, abs=0.01)
    assert reported["line_v"] == pytest.approx(0.35, abs=1e-6)
    # the whole 10 us window
    assert reported["wake_ns"] > 9990


def test_bank_no_kick_without_a_built_bank_fails(tmp_path):
    text = (REPO / "benches/review/bank_no_kick.sp").read_text()
    assert NO_KICK in text
    deck = tmp_path / "bank_no_kick.sp"
    deck.write_text(text.replace(NO_KICK, str(tmp_path / "absent.spice")))
    code, output = review(deck, "tt", "27")
    assert code != 0 and "printed no figure" in output


def test_run_copies_the_built_bank_without_its_kick(tmp_path):
    built = (REPO / "build/netlist/or_refbank.spice").read_text()
    pulls = len(re.findall(r"^X(KK|KCK)_", built, re.M))
    assert pulls > 0
    # ngspice reads $( as a variable of its own, so a script does the counting
    script = tmp_path / "count.sh"
    script.write_text(
        'echo "pulls = $(grep -cE \'^X(KK|KCK)_\' "$1")"\n'
        'echo "removed = $(( $(wc -l < "$2") - $(wc -l < "$1") ))"\n'
        'echo "renamed = $(grep -c \'^[.]subckt or_refbank_without_kick \' "$1")"\n'
    )
    deck = tmp_path / "count.sp"
    deck.write_text(f"* count\nV1 a 0 1\nR1 a 0 1\n.control\nshell sh {script} {NO_KICK} {BUILT_BANK}\n.endc\n.end\n")
    code, output = review(deck)
    assert code == 0, output
    assert figures(output) == {"pulls": 0, "removed": pulls, "renamed": 1}
