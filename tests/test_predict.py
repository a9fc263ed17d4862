import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from decks import library, run
from swathsizer import sizing, timing
from swathsizer.loop import bank_loop

REPO = Path(__file__).resolve().parents[1]
COMMITTED = tomllib.loads((REPO / "designs/or_neuron/sizes.toml").read_text())
NETLISTS = REPO / "build/netlist"
CORNERS = {"tt_27": ("tt", 27), "ss_m40": ("ss", -40)}


def searched():
    """The regulated search's sizes under the committed bank. The tool predicts the bank on them, with the
    regulated branch's references and bias copies on its line, and these follow from the bank unit alone,
    so any input device and loop parts serve."""
    requirements = sizing.read_requirements(REPO / "requirements/or_neuron.toml")
    unit = COMMITTED["or_refbank"]["unit"]
    return sizing.design(requirements, (2.5, 20.0), (unit["w"], unit["l"] * unit["series"]), 8, 22)


SIZES = searched()


def review(deck, process, temperature):
    result = subprocess.run([str(REPO / "benches/review/run"), str(REPO / deck), process, str(temperature)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout
    return {name: float(value) for name, value in re.findall(r"([a-z_]+) = (\S+)", result.stdout)}


def bench(tmp_path, name, corner):
    """Figures of a sign-off bench on the cells' schematic netlists at one corner."""
    process, temperature = CORNERS[corner]
    text = (REPO / "benches" / name).read_text()
    cells = "".join(f".include {NETLISTS / cell}.spice\n" for cell in ("or_branch", "or_refbank"))
    deck = f"* {name} at {corner}\n{library(process, temperature)}.param vdd = 1.8\n.param iref = 1e-6\n{cells}" + text.split("\n", 1)[1]
    names = re.findall(r'^echo "([a-z0-9_]+) = ', text, re.M)
    return run(tmp_path / corner, deck, names)


def within(predicted, simulated, fraction):
    return abs(predicted / simulated - 1) <= fraction


def test_the_predicted_bank_is_the_drawn_one():
    assert SIZES["or_refbank"] == COMMITTED["or_refbank"]


# PHASE MARGIN AGAINST THE AC RUN OF THE BROKEN LOOP

@pytest.mark.parametrize("corner", CORNERS)
def test_bank_margin_against_the_broken_loop(corner):
    figures = review("benches/review/bank_loop.sp", *CORNERS[corner])
    predicted = bank_loop(SIZES, corner).margin_deg()
    assert abs(predicted - figures["margin_deg"]) <= 10, (predicted, figures["margin_deg"])


# WAKE AGAINST THE BANK'S BENCH

@pytest.fixture(scope="module")
def wakes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    return {corner: bench(folder, "or_refbank/wake.sp", corner) for corner in CORNERS}


# Listed miss: the schematic bank does not settle within the wake bench's 40 us at either corner,
# where the tool predicts about 10 us and the extracted cell takes 12.4 to 13.4 us.
WAKE = [pytest.param(corner, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason="listed miss, the schematic bank does not settle"))
        for corner in CORNERS]


@pytest.mark.parametrize("corner", WAKE)
def test_bank_wake_against_the_wake_bench(wakes, corner):
    predicted = 1e9 * timing.bank_wake(SIZES, corner)
    simulated = wakes[corner]["wake_ns"]
    assert within(predicted, simulated, 0.2), f"predicted {predicted:.0f} ns, the wake bench {simulated:.0f} ns"


# THE COMPARISON

def test_within_just_inside_and_just_past_twenty_percent():
    assert within(119.9, 100, 0.2) and within(80.1, 100, 0.2)
    assert not within(120.1, 100, 0.2) and not within(79.9, 100, 0.2)
