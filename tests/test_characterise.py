import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from swathsizer import pelgrom, report, tables
from swathsizer.card import Card, CardError
from swathsizer.command import main
from swathsizer.kit import KitError, model_library, pick_corners, polarity, read_corners
from swathsizer.ngspice import Run, SimulationError, simulate, simulate_all

REPO = Path(__file__).resolve().parents[1]
DATA = REPO / "data/sky130"
LIMITS = REPO / "signoff/or_neuron.limits.toml"
CARD_CASES = REPO / "tests/cases/card"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


@pytest.fixture(autouse=True)
def in_repo(monkeypatch):
    monkeypatch.chdir(REPO)


def committed(device, corner):
    return tables.read_table(tables.table_path(DATA, device, corner))


def point(table, length, vds, density):
    rows = table[(table["l_um"] == length) & (table["vds_v"] == vds) & np.isclose(table["id_per_square_a"], density, rtol=1e-4, atol=0)]
    assert len(rows) == 1, f"no single row at L = {length}, V_DS = {vds}, {density} A per square"
    return rows.iloc[0]


def ngspice(tmp_path, deck):
    """Prints of a deck run in batch in tmp_path, as name to value."""
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# WEAK-INVERSION END, BY HAND

def test_weak_inversion_end_of_the_nfet_table_at_tt_27():
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    table = committed("nfet_01v8", "tt_27")
    lowest = table.loc[table.groupby(["l_um", "vds_v"])["id_per_square_a"].idxmin()]
    assert len(lowest) == len(tables.swept_devices()) * len(tables.DRAIN_VOLTAGES)
    assert (lowest["id_per_square_a"] <= 1e-10).all()
    assert (lowest["gm_id_per_v"] > 1 / (1.6 * thermal)).all()
    assert (lowest["gm_id_per_v"] < 1 / (1.1 * thermal)).all()


# TABLE POINTS AGAINST SECOND SIMULATIONS

def at_current(device, w, l, current, vds, corner="tt", temp=27):
    """A deck that finds the gate voltage for a drain current in a fine sweep of its own, then takes an
    operating point there."""
    sign = polarity(device)
    name = f"@m.xm.msky130_fd_pr__{device}"
    return (
        f"* at a current\n.lib {model_library()} {corner}\n.temp {temp}\n.option gmin=1e-15\n"
        f"vg g 0 0\nvd d 0 {sign * vds:g}\nxm d g 0 0 sky130_fd_pr__{device} W={w:g} L={l:g}\n"
        f".control\ndc vg 0 {sign * 1.8:g} {sign * 0.0005:g}\nlet current = {-sign} * i(vd)\n"
        f"meas dc gate find v(g) when current={current:g}\nalter vg dc = $&gate\nop\n"
        f"let vgs = abs(v(g))\nlet vds = abs(v(d))\nlet current = abs(i(vd))\nlet gm = {name}[gm]\n"
        f"let gds = {name}[gds]\nlet cgg = {name}[cgg]\nprint vgs vds current gm gds cgg\n.endc\n.end\n"
    )


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_a_table_point_meets_an_operating_point_and_a_swap_does_not(tmp_path, device):
    w, l, vds, density = 2.0, 20.0, 0.9, 1e-5
    row = point(committed(device, "tt_27"), l, vds, density)
    current = density * w / l
    same = ngspice(tmp_path, at_current(device, w, l, current, vds))
    assert same["current"] == pytest.approx(current, rel=1e-3)
    assert same["vgs"] == pytest.approx(row["vgs_v"], rel=0.01)
    assert same["gm"] / current == pytest.approx(row["gm_id_per_v"], rel=0.01)
    assert same["gds"] / current == pytest.approx(row["gds_id_per_v"], rel=0.01)
    assert same["cgg"] * 1e15 / (w * l) == pytest.approx(row["cgg_ff_per_um2"], rel=0.01)
    swapped = ngspice(tmp_path, at_current(device, l, w, current, vds))
    assert swapped["current"] == pytest.approx(current, rel=1e-3)
    assert abs(swapped["gm"] / current / row["gm_id_per_v"] - 1) > 0.10


def test_a_stack_point_meets_an_ac_analysis_of_the_stack(tmp_path):
    w, segment, vds, density = 2.0, 20.0, 0.9, 1e-7
    row = point(committed("nfet_01v8", "tt_27"), 2 * segment, vds, density)
    deck = (
        f"* stack\n.lib {model_library()} tt\n.temp 27\n.option gmin=1e-15\n"
        f"vg g 0 dc {row['vgs_v']:.6g} ac 1\nvd d 0 dc {vds:g} ac 0\n"
        f"xa inner g 0 0 sky130_fd_pr__nfet_01v8 W={w:g} L={segment:g}\n"
        f"xb d g inner 0 sky130_fd_pr__nfet_01v8 W={w:g} L={segment:g}\n"
        ".control\nop\nlet current = -i(vd)\nprint current\n"
        "ac lin 1 10 10\nlet gm = -real(i(vd))\nlet cgg = -imag(i(vg)) / (2 * pi * 10)\n"
        "let cdg = -imag(i(vd)) / (2 * pi * 10)\nprint gm cgg cdg\n"
        "alter vg acmag=0\nalter vd acmag=1\nac lin 1 10 10\nlet gds = -real(i(vd))\nprint gds\n.endc\n.end\n"
    )
    found = ngspice(tmp_path, deck)
    current = found["current"]
    assert current * 2 * segment / w == pytest.approx(density, rel=0.01)
    assert found["gm"] / current == pytest.approx(row["gm_id_per_v"], rel=0.01)
    assert found["gds"] / current == pytest.approx(row["gds_id_per_v"], rel=0.01)
    assert found["cgg"] * 1e15 / (w * 2 * segment) == pytest.approx(row["cgg_ff_per_um2"], rel=0.01)
    assert found["cdg"] * 1e15 / (w * 2 * segment) == pytest.approx(row["cdg_ff_per_um2"], rel=0.02)


def test_inversion_column_is_two_where_gm_id_is_half_its_largest():
    # EKV by hand: g_m/I_D is 2 / (1 + sqrt(1 + 4 IC)) of its largest value, one half at IC = 2.
    table = committed("nfet_01v8", "tt_27")
    rows = table[(table["l_um"] == 20) & (table["vds_v"] == 0.9)]
    largest = rows["gm_id_per_v"].max()
    at_two = np.interp(math.log(2), np.log(rows["inversion"]), rows["gm_id_per_v"])
    assert at_two == pytest.approx(largest / 2, rel=0.01)


# SWEEP CHECKS

def test_specific_current_by_hand_and_a_curve_that_never_halves():
    density = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    # Half of 30 is 15, a third of the way in log from 1e-7 (20) to 1e-6 (5)
    assert tables.specific_current(density, np.array([28.0, 30.0, 20.0, 5.0])) == pytest.approx(10 ** (-7 + 1 / 3) / 2)
    with pytest.raises(tables.TableError, match="never falls to half"):
        tables.specific_current(density, np.array([28.0, 30.0, 20.0, 15.1]))


def test_sweep_is_read_from_its_last_point_under_the_floor():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    _, current, kept = tables.rising(vgs, np.array([2e-14, 2e-14, 5e-13, 3e-12, 4e-11]), 1e-12)
    assert kept == slice(2, None) and current[0] == 5e-13


def test_sweep_whose_current_falls_above_the_floor_fails():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(tables.TableError, match="does not rise"):
        tables.rising(vgs, np.array([2e-14, 5e-13, 3e-12, 3e-12, 4e-11]), 1e-12)


# SHORT FORM, REGENERATED

def test_short_form_meets_the_committed_tables(tmp_path, capsys):
    out = tmp_path / "tables"
    code = main(["characterise", "--corner", "tt_27", "ss_m40", "--length", "1", "20",
                 "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "2"])
    assert code == 0
    assert "4 of 4 runs done" in capsys.readouterr().err
    corners = pick_corners(read_corners(LIMITS), ["tt_27", "ss_m40"])
    lines, failures = tables.compare_folders(DATA, out, ("nfet_01v8", "pfet_01v8"), corners)
    assert len(lines) == 2 * 2 * len(tables.VALUES)
    assert not failures, "\n".join(failures)
    first = (out / "gmid_nfet_01v8_tt_27.csv").read_text().splitlines()[0]
    assert first.startswith("# generated by swathsizer characterise")


# COMPARISON

def small_table(values):
    rows = [{"l_um": 20.0, "segments": 1, "w_um": 2.0, "vds_v": 0.9, "id_per_square_a": density, "inversion": 1.0,
             "vgs_v": value, "gm_id_per_v": 10.0, "gds_id_per_v": 0.1, "gmbs_id_per_v": 3.0,
             **{name: 1.0 for name in tables.CAPACITANCES}}
            for density, value in zip((1e-8, 1e-7), values)]
    return pd.DataFrame(rows)


def test_comparison_passes_just_inside_the_tolerance_and_fails_just_past_it():
    reference = small_table([0.5, 0.6])
    inside = tables.compare_tables(reference, small_table([0.5 * 1.0049, 0.6]))
    assert inside["vgs_v"][0] == pytest.approx(0.0049)
    past = tables.compare_tables(reference, small_table([0.5, 0.6 * 1.0051]))
    assert past["vgs_v"][0] == pytest.approx(0.0051) and past["vgs_v"][0] > tables.COMPARE_TOLERANCE


@pytest.mark.parametrize("order", [(1.003, 1.006), (1.006, 1.003)])
def test_comparison_reports_the_worst_row_in_either_order(order):
    reference = small_table([0.5, 0.6])
    worst, where = tables.compare_tables(reference, small_table([0.5 * order[0], 0.6 * order[1]]))["vgs_v"]
    assert worst == pytest.approx(0.006)
    assert where["id_per_square_a"] == (1e-8 if order[0] > order[1] else 1e-7)


def test_comparison_fails_on_a_row_missing_from_either_side():
    reference = small_table([0.5, 0.6])
    with pytest.raises(tables.TableError, match="not in the regenerated table"):
        tables.compare_tables(reference, reference.iloc[:1])
    with pytest.raises(tables.TableError, match="not in the committed table"):
        tables.compare_tables(reference.iloc[1:], reference)


# BROKEN INPUTS

def copy_data(tmp_path):
    folder = tmp_path / "data"
    shutil.copytree(DATA, folder)
    return folder


def test_a_missing_table_fails_with_a_clear_message(tmp_path, capsys):
    folder = copy_data(tmp_path)
    (folder / "gmid_pfet_01v8_ss_85.csv").unlink()
    assert main(["report", "--data", str(folder), "--out", str(tmp_path / "report.md")]) == 2
    assert "gmid_pfet_01v8_ss_85.csv: table does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("cut", ["row", "field"])
def test_a_truncated_table_fails_with_a_clear_message(tmp_path, capsys, cut):
    folder = copy_data(tmp_path)
    path = folder / "gmid_nfet_01v8_tt_27.csv"
    lines = path.read_text().splitlines()
    kept = lines[:100] if cut == "row" else lines[:99] + [lines[99][:12]]
    path.write_text("\n".join(kept) + "\n")
    assert main(["report", "--data", str(folder), "--out", str(tmp_path / "report.md")]) == 2
    assert "gmid_nfet_01v8_tt_27.csv: table is truncated" in capsys.readouterr().err


def test_a_table_cut_and_given_a_new_end_line_fails_on_a_short_row(tmp_path):
    path = tmp_path / "table.csv"
    lines = (DATA / "gmid_nfet_01v8_tt_27.csv").read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [lines[10][:12], "# end of table, 9 rows"]) + "\n")
    with pytest.raises(tables.TableError, match="does not have 19 fields"):
        tables.read_table(path)


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "table.csv"
    lines = (DATA / "gmid_nfet_01v8_tt_27.csv").read_text().splitlines()
    lines[5] = ",".join(lines[5].split(",")[:-1] + ["five"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="not a number"):
        tables.read_table(path)


def test_a_table_without_its_generated_line_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("\n".join((DATA / "gmid_nfet_01v8_tt_27.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(tables.TableError, match="first line"):
        tables.read_table(path)


def test_a_corner_that_is_not_in_the_limits_file_fails(tmp_path, capsys):
    code = main(["characterise", "--corner", "tt_27", "tt_150", "--out", str(tmp_path), "--work", str(tmp_path)])
    assert code == 2
    error = capsys.readouterr().err
    assert "corner tt_150 is not in signoff/or_neuron.limits.toml" in error
    assert not list(tmp_path.glob("*.csv"))


def test_the_kit_nokit_fails(tmp_path, capsys):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    code = main(["characterise", "--limits", str(limits), "--out", str(tmp_path), "--work", str(tmp_path)])
    assert code == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.csv"))


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    deck = f"* too long\n.lib {model_library()} tt\nvd d 0 0.9\nxm d d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=25\n.op\n.end\n"
    with pytest.raises(SimulationError, match="failed"):
        simulate(Run("long", deck, ("v(d)",)), tmp_path)


def test_a_missing_vector_fails(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n"
    assert simulate(Run("divider", deck, ("v(b)",)), tmp_path)["v(b)"][0] == pytest.approx(0.5)
    with pytest.raises(SimulationError, match="vector v\\(c\\) is missing"):
        simulate(Run("divider", deck, ("v(c)",)), tmp_path)


def test_two_runs_of_one_name_fail(tmp_path):
    run = Run("same", "* r\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", ("v(a)",))
    with pytest.raises(SimulationError, match="share a name"):
        simulate_all([run, run], tmp_path, 1)


# THE CARD'S EXPRESSION

def test_nfet_card_multiplier_against_the_design_review_by_hand():
    card = Card(model_library(), "tt_mm", "nfet_01v8")
    constant = card.global_value("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    assert constant == pytest.approx(3.356e-3)
    # Design review, finding 5: 1.08 at 2/20 um and 1.22 at 1/8 um
    assert card.sigma("delvto", 2, 20) * math.sqrt(40) / constant == pytest.approx(1.08, abs=0.005)
    assert card.sigma("delvto", 1, 8) * math.sqrt(8) / constant == pytest.approx(1.22, abs=0.005)


def test_pfet_card_has_no_multiplier_and_no_mismatch_outside_the_mm_section():
    card = Card(model_library(), "tt_mm", "pfet_01v8")
    assert card.sigma("delvto", 1, 8) == pytest.approx(5.856e-3 / math.sqrt(8))
    assert Card(model_library(), "tt", "pfet_01v8").sigma("delvto", 1, 8) == 0


def test_card_reader_on_a_small_library_by_hand():
    card = Card(CARD_CASES / "library.spice", "mm", "nfet_01v8")
    assert card.sigma("delvto", 2, 8) == pytest.approx(2e-3 * (2 / 2 + 1) / 4)
    assert card.sigma("delvto", 8, 2) == pytest.approx(2e-3 * (2 / 8 + 1) / 4)
    assert Card(CARD_CASES / "library.spice", "nomm", "nfet_01v8").sigma("delvto", 2, 8) == 0


def test_card_reader_fails_on_an_undefined_parameter_a_nonlinear_draw_and_a_missing_section():
    card = Card(CARD_CASES / "library.spice", "mm", "pfet_01v8")
    with pytest.raises(CardError, match="sw_undefined_here, which the model files do not define"):
        card.sigma("delvto", 1, 1)
    with pytest.raises(CardError, match="not linear"):
        card.sigma("delk1", 1, 1)
    with pytest.raises(CardError, match="no section nokit"):
        Card(CARD_CASES / "library.spice", "nokit", "nfet_01v8")


# THE FIT

def samples_with_sigma(sigma, count=800):
    draws = np.random.default_rng(7).standard_normal(count)
    draws -= draws.mean()
    return draws / np.std(draws, ddof=1) * sigma


@pytest.mark.parametrize("sense", [1, -1])
def test_sigma_check_passes_at_2_9_and_fails_at_3_1_standard_errors(sense):
    card = 2e-3
    relative = 1 / math.sqrt(2 * 799)
    inside = pelgrom.check(samples_with_sigma(card * (1 + sense * 2.9 * relative)), card)
    past = pelgrom.check(samples_with_sigma(card * (1 + sense * 3.1 * relative)), card)
    assert inside.errors == pytest.approx(sense * 2.9) and inside.passed
    assert past.errors == pytest.approx(sense * 3.1) and not past.passed


def test_sigma_check_fails_on_garbled_samples():
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.check([1e-3, float("nan"), 2e-3, 0.0], 1e-3)
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.check([1e-3, 2e-3], 1e-3)
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.check(samples_with_sigma(1e-3), 0.0)


@pytest.mark.parametrize("ratios", [(1.0, 3.0), (3.0, 1.0)])
def test_fit_by_hand_in_both_orders(ratios):
    shapes = [0.5, 2.0]
    coefficient, standard_error, residuals = pelgrom.fit([r * s for r, s in zip(ratios, shapes)], shapes, 800)
    assert coefficient == pytest.approx(2.0)
    assert standard_error == pytest.approx(2.0 / math.sqrt(2 * 799) / math.sqrt(2))
    assert residuals == pytest.approx([ratios[0] / 2 - 1, ratios[1] / 2 - 1])


def fit_result(errors, fitted_errors=0.0):
    sizes = [{"w_um": 1.0, "l_um": float(k + 1), "check": pelgrom.Check(1e-3, 1e-3, 2.5e-5, e)} for k, e in enumerate(errors)]
    return {"nfet_01v8": {"sizes": sizes, "fitted_errors": fitted_errors, "fitted_coefficient": 3e-3,
                          "card_coefficient": 3e-3}}


@pytest.mark.parametrize("errors", [(2.9, -3.1), (-3.1, 2.9), (3.1, -2.9), (-2.9, 3.1)])
def test_failures_name_every_size_past_three_standard_errors(errors):
    missed = pelgrom.failures(fit_result(errors))
    assert len(missed) == 1
    assert f"W/L = 1/{errors.index(next(e for e in errors if abs(e) > 3)) + 1} um" in missed[0]


def test_failures_name_a_coefficient_past_three_standard_errors():
    assert pelgrom.failures(fit_result((0.0,), fitted_errors=2.9)) == []
    assert "fitted coefficient" in pelgrom.failures(fit_result((0.0,), fitted_errors=-3.1))[0]


def test_threshold_difference_meets_the_drain_current_difference(tmp_path):
    # Second reading of the same pairs: in weak inversion a threshold step moves the current by g_m times it.
    samples = 40
    run = pelgrom.pair_run("nfet_01v8", 1.0, 8.0, samples, 5, bias=0.35)
    waves = simulate(run, tmp_path)
    by_threshold = pelgrom.differences("nfet_01v8", waves, samples)
    by_current = []
    for k in range(1, samples + 1):
        current_a, current_b = (-waves[f"i(v{side}{k})"][0] for side in "ab")
        gm = [waves[f"@m.x{side}{k}.msky130_fd_pr__nfet_01v8[gm]"][0] for side in "ab"]
        by_current.append(-(current_a - current_b) / (sum(gm) / 2))
    by_current = np.array(by_current)
    assert np.all(np.sign(by_threshold) == np.sign(by_current))
    assert np.std(by_current, ddof=1) / np.std(by_threshold, ddof=1) == pytest.approx(1.0, abs=0.05)


def test_committed_fit_holds_every_size_to_the_card():
    results = pelgrom.read_results(DATA / "pelgrom.toml")
    assert results["samples"] == 800
    for device in ("nfet_01v8", "pfet_01v8"):
        sizes = results[device]["size"]
        assert len(sizes) >= 6
        shapes = {(size["w_um"], size["l_um"]) for size in sizes}
        assert {(1, 8), (2, 20), (8, 20)} <= shapes and min(w for w, _ in shapes) < 1
        for size in sizes:
            assert abs(size["standard_errors_from_card"]) <= 3


def test_garbled_fit_results_fail(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="do not exist"):
        pelgrom.read_results(tmp_path / "none.toml")
    path = tmp_path / "pelgrom.toml"
    path.write_text((DATA / "pelgrom.toml").read_text().replace("[pfet_01v8]", "[pfet_01v8"))
    with pytest.raises(pelgrom.PelgromError, match="not valid TOML"):
        pelgrom.read_results(path)


# CORNERS AND REPORT

def test_corners_come_from_the_limits_file_in_its_order():
    corners = read_corners(LIMITS)
    assert len(corners) == 15 and corners[0].name == "tt_m40" and corners[-1].name == "fs_85"
    assert [corner.name for corner in pick_corners(corners, ["ss_m40", "tt_27"])] == ["ss_m40", "tt_27"]


def test_a_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "sky130"\n[[corner]]\nname = "tt_27"\n')
    with pytest.raises(KitError, match="corner 1 lacks"):
        read_corners(limits)


def test_committed_report_is_the_one_the_data_gives(tmp_path):
    out = tmp_path / "characterisation.md"
    report.write_report("data/sky130", read_corners(LIMITS), out)
    assert out.read_text() == (REPO / "doc/characterisation.md").read_text()
