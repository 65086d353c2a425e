# ----------------------------------------------------------------------------
# test_flash_figure.py   known answers for the in-situ flash figures
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

VDD = 1.8
HALF = 90.9e-9
STEP = 0.1e-9
REFS = {"c1": -0.40625, "c14": 0.40625, "s1": -0.375, "s7": 0.375}
SIGNAL = {"c1": "sh", "c14": "sh", "s1": "res", "s7": "res"}


# ---------------------------------------------------------------- synthetic record
def flash_record(thresholds, cm=0.0, offsets=1e-3, samples=12):
    """A decision every half period. Each comparator meets its own staircase of
    inputs around its reference and decides high above reference + threshold."""
    names = list(REFS)
    decisions = len(names) * samples
    columns = {name: [] for name in ["time", "cmp", "fl_bst", "sh", "res"]}
    for name in names:
        for kind in ("ref_", "out_", "cm_"):
            columns[kind + name] = []
    t = 0.0
    end = (decisions + 1) * HALF
    while t <= end:
        index = int(t // HALF) - 1
        since = t - (index + 1) * HALF
        columns["time"].append(t)
        columns["cmp"].append(VDD if 0.8e-9 <= since < 12e-9 else 0.0)
        columns["fl_bst"].append(0.0 if 0.3e-9 <= since < 4e-9 else 2.9)
        target = names[index % len(names)] if index >= 0 else names[0]
        step = max(index, 0) // len(names)
        level = REFS[target] + offsets * (step - (samples - 1) / 2)
        columns["sh"].append(level if SIGNAL[target] == "sh" else 0.0)
        columns["res"].append(level if SIGNAL[target] == "res" else 0.0)
        for name in names:
            columns["ref_" + name].append(REFS[name])
            columns["cm_" + name].append(cm if name == target else 0.0)
            decided = since >= 0.8e-9 and name == target
            high = level - REFS[name] > thresholds[name]
            previous = columns["out_" + name][-1] if columns["out_" + name] else 0.0
            columns["out_" + name].append((VDD if high else 0.0) if decided else previous)
        t += STEP
    return columns


NONE = {"c1": 0.0, "c14": 0.0, "s1": 0.0, "s7": 0.0}


# ---------------------------------------------------------------- known answers
def test_exact_thresholds_give_no_error():
    result = figures.flash_figures(flash_record(NONE, offsets=2e-3), VDD)
    assert result["threshold_error_mv"] == pytest.approx(0.0, abs=1.01)


def test_known_error_is_found_with_its_sign():
    shifted = dict(NONE, c14=-4.5e-3)
    result = figures.flash_figures(flash_record(shifted), VDD)
    assert result["threshold_error_mv"] == pytest.approx(-4.5, abs=0.51)
    assert result["error_c14_mv"] == pytest.approx(-4.5, abs=0.51)


def test_worst_is_kept_in_both_orders():
    first = dict(NONE, c1=3.5e-3, s7=-1.5e-3)
    second = dict(NONE, c1=1.5e-3, s7=-3.5e-3)
    assert figures.flash_figures(flash_record(first), VDD)["threshold_error_mv"] == pytest.approx(3.5, abs=0.51)
    assert figures.flash_figures(flash_record(second), VDD)["threshold_error_mv"] == pytest.approx(-3.5, abs=0.51)


def test_common_mode_at_decision_is_reported():
    result = figures.flash_figures(flash_record(NONE, cm=-7e-3), VDD)
    assert result["cm_at_decision_mv"] == pytest.approx(-7.0, abs=0.01)


# ---------------------------------------------------------------- failures
def test_no_change_inside_the_window_fails():
    with pytest.raises(figures.DataError):
        figures.flash_figures(flash_record(dict(NONE, s1=0.05)), VDD)


def test_missing_vector_fails():
    columns = flash_record(NONE)
    del columns["cm_s7"]
    with pytest.raises(figures.DataError):
        figures.flash_figures(columns, VDD)


def test_track_switch_that_never_opens_fails():
    columns = flash_record(NONE)
    columns["fl_bst"] = [2.9] * len(columns["time"])
    with pytest.raises(figures.DataError):
        figures.flash_figures(columns, VDD)


def test_decisions_before_the_first_track_opening_are_skipped():
    columns = flash_record(NONE)
    late = [t >= 2 * HALF for t in columns["time"]]
    columns["fl_bst"] = [v if keep else 2.9 for v, keep in zip(columns["fl_bst"], late)]
    assert figures.flash_figures(columns, VDD)["threshold_error_mv"] == pytest.approx(0.0, abs=0.51)
