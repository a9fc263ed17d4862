import math
from pathlib import Path

import numpy as np
import pytest

from swathsizer import probes
from swathsizer.kit import Corner
from swathsizer.ngspice import SimulationError, read_raw
from swathsizer.probes import IREF, ProbeError, settling_time

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff/or_neuron.limits.toml"
BAND = 0.01 * IREF
EDGE = 10e-9
TT_27 = Corner("tt_27", "tt", 27.0, 1.8)

MIRROR = {"device": "nfet_01v8", "w": 1.68, "l": 14, "series": 2}
PLAIN = {"form": "plain", "mirror": MIRROR, "pin_capacitance": 50e-15, "copy_drain": 0.9}


def nfet(w, l, **counts):
    return {"device": "nfet_01v8", "w": w, "l": l, **counts}


def pfet(w, l, **counts):
    return {"device": "pfet_01v8", "w": w, "l": l, **counts}


FOLLOWER = {
    "form": "follower", "mirror": MIRROR, "cascode": nfet(1.68, 1), "cascode_gate": 1.2, "follower": nfet(2, 1),
    "sink": nfet(1, 4), "follower_current": 8e-6, "damping_resistance": 60e3, "damping_capacitance": 0.5e-12,
    "pin_capacitance": 50e-15, "copy_drain": 0.9,
}
BANK = {
    "form": "follower_bank", "unit": pfet(2, 10, series=2), "input": pfet(2, 10, series=2), "references": 6,
    "input_capacitance": 1.2e-12, "logic_n": nfet(0.42, 0.6), "logic_p": pfet(0.84, 0.6),
    "follower": nfet(2, 1), "sink": nfet(1, 4), "follower_current": 6e-6, "kick": nfet(1, 0.5),
    "kick_inverter_n": nfet(0.42, 1), "kick_inverter_p": pfet(0.42, 1), "clamp": pfet(1, 0.5), "copy_drain": 0.9,
}


def first_order(start, final, tau, stop=4e-6, step=1e-9):
    time = np.arange(0, EDGE + stop + step / 2, step)
    current = np.where(time < EDGE, start, final + (start - final) * np.exp(-(time - EDGE) / tau))
    return time, current


# SETTLING

@pytest.mark.parametrize("start, final", [(0.875, 1.125), (1.125, 0.875)])
def test_first_order_step_settles_at_tau_log_of_step_over_band(start, final):
    tau = 100e-9
    time, current = first_order(start * IREF, final * IREF, tau)
    expected = tau * math.log(abs(final - start) * IREF / BAND)
    assert settling_time(time, current, EDGE, final * IREF, BAND) == pytest.approx(expected, rel=0.02)


def test_wave_that_ends_off_target_raises():
    time, current = first_order(0.875 * IREF, 1.125 * IREF, 100e-9)
    with pytest.raises(ProbeError, match="outside the 10 nA band"):
        settling_time(time, current, EDGE, 1.125 * IREF + 0.02 * IREF, BAND)


def test_wave_that_enters_late_in_its_window_raises():
    time, current = first_order(0.875 * IREF, 1.125 * IREF, 1e-6)
    with pytest.raises(ProbeError, match="lengthen the window"):
        settling_time(time, current, EDGE, 1.125 * IREF, BAND)


def test_wave_that_leaves_the_band_counts_its_last_entry():
    time, current = first_order(0.875 * IREF, 1.125 * IREF, 50e-9)
    # A 30 nA bump from 1.0 to 1.2 us after the first entry
    bump = (time > EDGE + 1.0e-6) & (time < EDGE + 1.2e-6)
    current = current + np.where(bump, 30e-9, 0.0)
    assert settling_time(time, current, EDGE, 1.125 * IREF, BAND) == pytest.approx(1.2e-6, abs=2e-9)


def test_missing_or_garbled_vector_raises(tmp_path):
    time, current = first_order(0.875 * IREF, 1.125 * IREF, 100e-9)
    with pytest.raises(ProbeError, match="no vector i\\(vout\\)"):
        probes.vector({"time": time}, "i(vout)", "plain_tt_27_small_rise")
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(ProbeError, match="not finite"):
        settling_time(time, garbled, EDGE, 1.125 * IREF, BAND)
    with pytest.raises(ProbeError, match="one length"):
        settling_time(time, current[:-5], EDGE, 1.125 * IREF, BAND)
    raw = tmp_path / "deck.raw"
    raw.write_bytes(b"Title: garbled\nNo. Variables: 2\n\x00\x17")
    with pytest.raises(SimulationError):
        read_raw(raw, ["time", "i(vout)"])


# CANDIDATES AND DECKS

def test_missing_candidate_key_names_it(tmp_path):
    candidate = {key: value for key, value in PLAIN.items() if key != "pin_capacitance"}
    with pytest.raises(ProbeError, match="plain candidate has no pin_capacitance"):
        probes.branch_edges(candidate, "tt_27", tmp_path, limits=LIMITS)
    with pytest.raises(ProbeError, match="follower.sink has no l"):
        probes.branch_runs({**FOLLOWER, "sink": {"device": "nfet_01v8", "w": 1}}, TT_27)


def test_decks_hold_every_device():
    runs, _ = probes.branch_runs(FOLLOWER, TT_27, edges=("wake",))
    wake = runs[1].deck
    # Input and output stacks of two segments, two quarter ones, and four cascodes at least 0.42 um wide
    assert wake.count("W=1.68 L=14") == 4 and wake.count("W=0.42 L=14") == 4
    assert wake.count("W=0.42 L=1\n") == 2 and "XFOLLOWER_1_1 vdd sum line line" in wake
    assert "VPOWER_DOWN pd 0 PWL(0 1.8 1e-08 1.8 1.1e-08 0)" in wake
    operating, _ = probes.bank_runs(BANK, TT_27)
    assert operating.deck.count("line vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=10") == 7
    assert "XKICK_1_1 kick_middle kick 0 0" in operating.deck


# REAL RUNS

def test_plain_small_rise_at_tt_27(tmp_path):
    figures = probes.branch_edges(PLAIN, "tt_27", tmp_path, jobs=2, edges=("small_rise",), limits=LIMITS)
    assert 250e-9 < figures["small_rise"] < 700e-9


def test_pair_sigma_of_mirror_at_minus_40(tmp_path):
    assert 0.3 < probes.pair_sigma(MIRROR, tmp_path, samples=40) < 0.8
