from pathlib import Path

import pytest

from decks import library, run
from swathsizer.command import main

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "designs/or_neuron/sizes.toml"

# One branch on the bank, its comparator clamps tied as the neuron ties them, x + w swept up and down
# through the threshold by an ideal source. These runs are plain ngspice, where a dc sweep starts each
# point from the one before and so keeps the comparator's state.
DECK = """* or_branch comparator threshold from below and from above
{library}
.include {netlists}/or_refbank.spice
.include {netlists}/or_branch.spice
VDD vdd 0 1.8
VSS vss 0 0
VEN en 0 1.8
VENB en_b 0 0
VG g 0 1.8
IBANK iref 0 1u
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
VR1 r1 rest 0
VR2 r2 rest 0
VR3 r3 rest 0
VR4 r4 rest 0
VRT t rest 0
VREST rest 0 0.9
IX vdd sum 1u
XBRANCH sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp vrn vcasp en en_b vdd vss or_branch
IREFPIN vdd ref 1u
VY y 0 0.9
VYD y_dump 0 0.9
VCO co 0 0.9
VCOD co_dump 0 0.9
.nodeset v(xbank.released)=1.8 v(xbank.kick)=0 v(bank)=0.35 v(xbank.vcasr)=0.35 v(iref)=0.9
.control
dc IX 0.95u 1.05u 0.0005u
meas dc rising when v(s_a)=0.9 rise=1
meas dc low_v min v(xbranch.ca)
let rising_pct = 1e8 * rising
print rising_pct low_v
dc IX 1.05u 0.95u -0.0005u
meas dc falling when v(s_a)=0.9 fall=1
let falling_pct = 1e8 * falling
print falling_pct
.endc
.end
"""


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    assert main(["netlist", str(SIZES), "--out", str(out)]) == 0
    return out


# ff_85 is where the clamp that the neuron first tied to vcasn held ca above the inverter's trip
@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ff", 85), ("ss", -40)])
def test_branch_threshold_is_i_ref_with_its_hysteresis(tmp_path, netlists, corner, temp):
    deck = DECK.format(library=library(corner, temp), netlists=netlists)
    figures = run(tmp_path / "threshold", deck, ["rising_pct", "falling_pct", "low_v"])
    # The comparator's reference is its copy's share of a bank reference, two unit fingers to I_ref, so
    # the centre is I_ref. The sink acts while s_a is high, so the rising edge is the centre and the
    # falling one lies below.
    assert figures["rising_pct"] == pytest.approx(100, abs=1.0)
    assert 0.3 <= figures["rising_pct"] - figures["falling_pct"] <= 1.5
    # ca falls well under the inverter's trip
    assert figures["low_v"] < 0.5
