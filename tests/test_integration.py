import pytest

from decks import library, run

LIBRARY = library()
# echo prints six digits, which resolve 0.01 nA at 1 uA
TOLERANCE = 0.1e-9
# a measure at the last time point of the run fails, so the samples stop short of 2 us
SAMPLES = range(1300, 2000, 100)


# FAILURES

def test_deck_without_figures_fails(tmp_path):
    deck = "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="printed no figure current"):
        run(tmp_path / "silent", deck, ["current"])


def test_deck_with_a_failed_measure_fails(tmp_path):
    # a measure past the end of the run fails and leaves its name with no number
    deck = (
        "* failed\nV1 a 0 1\nR1 a 0 1k\nC1 a 0 1p\n.control\ntran 1n 10n\n"
        'meas tran current find i(v1) at=5u\necho "current = $&current"\n.endc\n.end\n'
    )
    with pytest.raises(RuntimeError, match="printed current without a number"):
        run(tmp_path / "failed", deck, ["current"])


# HELD SOURCE AFTER A SWITCH EDGE

CIRCUIT = """\
VDD vdd 0 1.8
IREFERENCE reference 0 1u
XDIODE reference reference vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4
XCOPY common reference vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4
XONTO common onto y 0 sky130_fd_pr__nfet_01v8 W=1 L=0.6
XAWAY common away dump 0 sky130_fd_pr__nfet_01v8 W=1 L=0.6
CY y 0 100f
VREAD y held 0
VHOLD held 0 0.5
VDUMP dump 0 0.5
"""


def transient(tmp_path, name, option):
    gates = "VONTO onto 0 PULSE(0 1.8 1u 1n 1n 10u 20u)\nVAWAY away 0 PULSE(1.8 0 1u 1n 1n 10u 20u)\n"
    samples = [f"current_at_{time}_ns" for time in SAMPLES]
    measures = "".join(f"meas tran {sample} find i(vread) at={time}n\n" for sample, time in zip(samples, SAMPLES))
    echoes = "".join(f'echo "{sample} = $&{sample}"\n' for sample in samples)
    deck = f"* steering, {name}\n{LIBRARY}{CIRCUIT}{gates}.control\n{option}\ntran 10n 2u\n{measures}{echoes}.endc\n.end\n"
    return run(tmp_path / name, deck, samples).values()


def test_held_source_current_under_gear_and_trapezoidal(tmp_path):
    deck = (
        f"* steering, final state\n{LIBRARY}{CIRCUIT}VONTO onto 0 1.8\nVAWAY away 0 0\n"
        '.control\nop\nlet current = i(vread)\necho "current = $&current"\n.endc\n.end\n'
    )
    operating_point = run(tmp_path / "operating_point", deck, ["current"])["current"]
    assert operating_point == pytest.approx(1e-6, rel=0.05)

    gear = transient(tmp_path, "gear", "option method=gear maxord=2")
    assert all(abs(current - operating_point) < TOLERANCE for current in gear)

    # The switch charge at y stops moving once the edge is over, and trapezoidal integration then
    # takes each step's charge current as minus the last one, so it flips sign and never decays.
    # CY carries none of it, as VHOLD keeps y still. A 1 ns edge and a 10 ns step show it as they are.
    # Trapezoidal is ngspice's default, so its run sets no option.
    trapezoidal = transient(tmp_path, "trapezoidal", "")
    assert any(abs(current - operating_point) > TOLERANCE for current in trapezoidal)
