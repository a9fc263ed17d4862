from pathlib import Path

import numpy as np
import pytest

from decks import library, run
from swathsizer import tables, widths
from swathsizer.kit import Corner, model_library
from swathsizer.widths import WidthError, read_width_table, vgs_shift

REPO = Path(__file__).resolve().parents[1]
DATA = REPO / "data/sky130"
NFET = DATA / "width_nfet_01v8_tt_27.csv"
TT_27 = Corner("tt_27", "tt", 27.0, 1.8)


def diode_gates(folder, device, segment, segments, currents):
    """V_GS magnitudes of diode-connected stacks at one operating point, one stack per width and current.
    The PMOS stacks hang from a 1.8 V supply with their bodies on it."""
    pmos = device.startswith("p")
    rail = "supply" if pmos else "0"
    lines = ["* diodes", library().rstrip(), ".option gmin=1e-15", "vsupply supply 0 1.8"]
    lets = []
    for index, (width, current) in enumerate(currents):
        top = f"g{index}"
        lines.append(f"i{index} {top} 0 {current:g}" if pmos else f"i{index} 0 {top} {current:g}")
        lower = rail
        for count in range(1, segments + 1):
            upper = top if count == segments else f"{top}_{count}"
            lines.append(f"x{index}_{count} {upper} {top} {lower} {rail} sky130_fd_pr__{device} W={width:g} L={segment:g}")
            lower = upper
        lets.append(f"let gate{index} = v({rail}) - v({top})" if pmos else f"let gate{index} = v({top})")
    names = [f"gate{index}" for index in range(len(currents))]
    lines += [".control", "op", *lets, "print " + " ".join(names), ".endc", ".end"]
    figures = run(folder, "\n".join(lines) + "\n", names)
    return [figures[name] for name in names]


# BROKEN TABLES

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(WidthError, match="does not exist"):
        read_width_table(tmp_path / "width_nfet_01v8_tt_27.csv")


def test_a_table_whose_end_line_counts_other_rows_fails(tmp_path):
    lines = NFET.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines[:50] + lines[-1:]) + "\n")
    with pytest.raises(WidthError, match="truncated or padded"):
        read_width_table(path)


def test_a_garbled_value_fails(tmp_path):
    lines = NFET.read_text().splitlines()
    lines[7] = ",".join(lines[7].split(",")[:-1] + ["five"])
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WidthError, match="not a number"):
        read_width_table(path)


def test_a_wrong_header_fails(tmp_path):
    lines = NFET.read_text().splitlines()
    lines[1] = lines[1].replace("vgs_shift_v", "shift_v")
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WidthError, match="column header"):
        read_width_table(path)


# LOOKUP

def test_between_two_tabled_widths_the_shift_lies_between_theirs():
    density = 1e-6
    narrow, wide = (vgs_shift("nfet_01v8", "tt_27", 20.0, width, density) for width in (0.45, 0.48))
    between = vgs_shift("nfet_01v8", "tt_27", 20.0, 0.46, density)
    assert abs(wide - narrow) > 1e-3
    assert min(narrow, wide) < between < max(narrow, wide)


def test_the_tables_own_width_has_no_shift():
    for device in ("nfet_01v8", "pfet_01v8"):
        assert vgs_shift(device, "tt_27", 32.0, tables.WIDTH, 3e-7) == 0


def test_a_point_outside_the_sweep_above_vdd_or_unsolvable_fails():
    with pytest.raises(WidthError, match="outside"):
        vgs_shift("nfet_01v8", "tt_27", 20.0, 60.0, 1e-6)
    # at 25 uA per square only the narrowest pfets stay below 1.8 V
    assert vgs_shift("pfet_01v8", "tt_27", 20.0, 0.5, 2e-5) < 0
    with pytest.raises(WidthError, match="left out"):
        vgs_shift("pfet_01v8", "tt_27", 20.0, 2.0, 2e-5)
    with pytest.raises(WidthError, match="left out"):
        vgs_shift("nfet_01v8", "ss_27", 20.0, 0.42, 1e-6)


def test_rows_leave_out_a_point_above_vdd_and_count_its_neighbours_from_it():
    swept = [tables.Device(20.0, 1)]
    gates = {0.42: [0.5, 1.79], 2.0: [0.52, 1.81], 5.0: [0.51, 1.85]}
    waves = {"v(exponent)": np.array([-30.0, -29.0]),
             **{f"v({widths.node(swept[0], width)})": np.array(value) for width, value in gates.items()}}
    rows = widths.width_rows("nfet_01v8", TT_27, waves, swept, widths=tuple(gates), exponents=range(-30, -28))
    assert [(row["w_um"], row["id_per_square_a"]) for row in rows] == [(0.42, 1e-6), (2.0, 1e-6), (5.0, 1e-6), (0.42, 10 ** -5.8)]
    assert rows[-1]["vgs_shift_v"] == pytest.approx(-0.02)


# AGAINST DIRECT OPERATING POINTS

def test_an_nfet_shift_meets_two_operating_points(tmp_path):
    # W = 5 um, L = 2 x 16 um at 1 uA against W = 2 um at the same current per square
    current, length = 1e-6, 32.0
    wide, reference = diode_gates(tmp_path / "nfet", "nfet_01v8", 16.0, 2, [(5.0, current), (2.0, current * 2 / 5)])
    shift = vgs_shift("nfet_01v8", "tt_27", length, 5.0, current * length / 5.0)
    assert shift == pytest.approx(wide - reference, abs=2e-3)


def test_the_pfet_shift_has_the_sign_of_two_operating_points(tmp_path):
    # W = 10 um, L = 2 x 20 um at 1 uA, from a supply rather than from ground as the sweep
    current, length = 1e-6, 40.0
    wide, reference = diode_gates(tmp_path / "pfet", "pfet_01v8", 20.0, 2, [(10.0, current), (2.0, current * 2 / 10)])
    shift = vgs_shift("pfet_01v8", "tt_27", length, 10.0, current * length / 10.0)
    assert abs(wide - reference) > 0.01
    assert np.sign(shift) == np.sign(wide - reference)
    assert shift == pytest.approx(wide - reference, abs=2e-3)


# THE SWEEP AND ITS MANIFEST

def test_the_deck_reads_the_kit_library_and_ties_every_body_to_0():
    deck = widths.width_run("pfet_01v8", TT_27, [tables.Device(20.0, 2)], widths=(2.0,)).deck
    assert f".lib {model_library()} tt" in deck
    assert "bnl20s2w2 0 nl20s2w2 i=-0.05*pow(10, v(exponent)/5)" in deck
    assert "xnl20s2w2_1 nl20s2w2_1 nl20s2w2 0 0 " in deck
    assert "xnl20s2w2_2 nl20s2w2 nl20s2w2 nl20s2w2_1 0 " in deck


def test_the_width_section_replaces_an_earlier_one_and_keeps_the_rest(tmp_path):
    (tmp_path / tables.MANIFEST).write_text(f"{tables.GENERATED}; do not edit\nwidth_um = 2\n\n[widths]\njobs = 1\n")
    for jobs in (2, 3):
        widths.write_manifest_section(tmp_path, widths.manifest_section("swathsizer characterise", [TT_27],
                                                                        (20.0,), (), 5, jobs))
    text = (tmp_path / tables.MANIFEST).read_text()
    assert text.count("[widths]") == 1 and "width_um = 2\n" in text and text.endswith("jobs = 3\n")
