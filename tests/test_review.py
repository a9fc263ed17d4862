import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RUN = REPO / "benches/review/run"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"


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


def test_input_pin_against_its_two_gate_voltages(tmp_path):
    code, output = review(REPO / "benches/review/input_pin_buffered.sp", "tt", "27")
    assert code == 0
    reported = figures(output)
    # the mirror at 2 uA alone, then the follower as a diode at 4 uA with its source at the mirror's gate
    mirror = operating_point(tmp_path, "IIN 0 g 2u\nXM g g 0 0 sky130_fd_pr__nfet_01v8 W=6 L=20", {"gate": "v(g)"})
    follower = operating_point(
        tmp_path,
        f"VS s 0 {mirror['gate']}\nIIN 0 g 4u\nXF g g s 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
        {"gate": "v(g)"},
    )
    assert reported["gate_v"] == pytest.approx(mirror["gate"], rel=0.01)
    assert reported["pin_v"] == pytest.approx(follower["gate"], rel=0.01)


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
