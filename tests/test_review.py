import cmath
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


# REGULATED BANK DECKS AGAINST HAND CALCULATIONS

def with_cell(tmp_path, deck_name, name, ports, body):
    """A copy of a review deck that includes a behavioural cell in place of the built netlist."""
    cell = tmp_path / f"{name}.spice"
    cell.write_text(f".subckt {name} {ports}\n{body}.ends\n")
    built = f"REPO/build/netlist/{name}.spice"
    text = (REPO / "benches/review" / deck_name).read_text()
    assert built in text
    deck = tmp_path / deck_name
    deck.write_text(text.replace(built, str(cell)))
    return deck


def two_pole_loop(g1, r1, c1, g2, rs, cs):
    """Unity crossing in rad/s and margin in degrees of two transconductors, each into its own pole,
    the second with the decks' 50 fF beside C_S."""
    def loop(omega):
        return g1 * r1 / (1 + 1j * omega * r1 * c1) * g2 * rs / (1 + 1j * omega * rs * (cs + 50e-15))

    # the unity crossing by bisection on the log axis
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    return crossing, 180 + math.degrees(cmath.phase(loop(crossing)))


BANK_PORTS = "iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss"
# the start-up's nodes, so that the decks' guesses land
BANK_NODES = "".join(f"R{node.upper()} {node} vss 1meg\n" for node in ("released", "held", "arm", "flag", "fast"))
# bias lines at unequal voltages, so that a figure read from the wrong line shows
BIASES = {"bank": 0.55, "vrn": 0.9, "vcasn": 1.15, "vcasp": 0.1, "vrp": 0.4}
BIAS_SOURCES = "".join(f"VBIAS{node.upper()} {node} vss {level}\n" for node, level in BIASES.items())


def with_bank(tmp_path, deck_name, bank):
    return with_cell(tmp_path, deck_name, "or_refbank", BANK_PORTS, bank + BANK_NODES)


def test_bank_loop_margin_against_a_hand_calculation(tmp_path):
    # sense drives a one-pole transconductor into a, and a sources into iref, whose own pole is R_S
    # against C_S plus the deck's 50 fF
    g1, r1, c1, g2, rs, cs = 1e-4, 1e5, 1e-9, 1e-5, 1e6, 0.95e-12
    bank = (
        f"GONE a 0 sense vss {g1}\nRONE a 0 {r1}\nCONE a 0 {c1}\n"
        f"GTWO 0 iref a 0 {g2}\nRS iref vdd {rs}\nCS iref vdd {cs}\nIR1 vdd r1 1u\n{BIAS_SOURCES}"
    )
    code, output = review(with_bank(tmp_path, "bank_loop.sp", bank), "tt", "27")
    assert code == 0, output
    reported = figures(output)

    crossing, margin = two_pole_loop(g1, r1, c1, g2, rs, cs)
    assert 20 < margin < 70
    assert reported["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert reported["crossing_mhz"] == pytest.approx(crossing / (2 * math.pi) / 1e6, rel=0.01)
    assert reported["reference_ua"] == pytest.approx(1, rel=1e-3)
    for node in ("vrn", "vcasn", "vcasp", "vrp"):
        assert reported[f"{node}_v"] == pytest.approx(BIASES[node], abs=1e-6), node
    # iref settles where R_S from vdd, the 1 uA sink and the loop's DC gain of 100 balance, and vdd
    # feeds R_S and the 1 uA of r1
    iref = (1.8 / rs - 1e-6) / (1 / rs + g1 * r1 * g2)
    assert reported["supply_ua"] == pytest.approx(((1.8 - iref) / rs + 1e-6) * 1e6, rel=1e-3)


def low_current(tmp_path, name, gains, offset=0.0):
    # each reference is I_ref read at iref times 1 + its gain error, with offset added to r3
    bank = "VHOLD hold vss 0.5\nVREAD hold iref 0\n" + "".join(
        f"BOUT{output} vdd {output} I = i(VREAD) * (1 + {gains.get(output, 0.0)})\n" for output in ("r1", "r2", "r3", "r4", "t")
    ) + f"IOFFSET vdd r3 {offset}\n{BIAS_SOURCES}"
    folder = tmp_path / name
    folder.mkdir()
    code, output = review(with_bank(folder, "bank_low_current.sp", bank), "tt", "27")
    assert code == 0, output
    return figures(output)


def test_bank_low_current_ratio_is_the_worst_reference_first(tmp_path):
    reported = low_current(tmp_path, "first", {"r2": 0.005, "t": -0.003})
    assert reported["ratio_hundred_pct"] == pytest.approx(0.5, rel=0.01)
    assert reported["ratio_ten_pct"] == pytest.approx(0.5, rel=0.01)


def test_bank_low_current_ratio_is_the_worst_reference_last(tmp_path):
    reported = low_current(tmp_path, "last", {"r2": 0.003, "t": -0.005})
    assert reported["ratio_hundred_pct"] == pytest.approx(0.5, rel=0.01)
    assert reported["ratio_ten_pct"] == pytest.approx(0.5, rel=0.01)


def test_bank_low_current_figures_read_their_own_current(tmp_path):
    # 0.1 nA is 0.1 % of 100 nA and 1 % of 10 nA
    reported = low_current(tmp_path, "offset", {}, offset=0.1e-9)
    assert reported["ratio_hundred_pct"] == pytest.approx(0.1, rel=0.01)
    assert reported["ratio_ten_pct"] == pytest.approx(1.0, rel=0.01)
    assert reported["reference_hundred_na"] == pytest.approx(100, rel=1e-3)
    assert reported["reference_ten_na"] == pytest.approx(10, rel=1e-3)


def test_bank_review_deck_without_a_built_bank_fails(tmp_path):
    text = (REPO / "benches/review/bank_loop.sp").read_text()
    deck = tmp_path / "bank_loop.sp"
    deck.write_text(text.replace("REPO/build/netlist/or_refbank.spice", str(tmp_path / "absent.spice")))
    code, output = review(deck, "tt", "27")
    assert code != 0 and "printed no figure" in output
