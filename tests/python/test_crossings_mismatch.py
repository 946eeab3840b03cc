import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import crossings_mismatch, records  # noqa: E402

NOMINAL = {"range_plus_mismatch": 22.9, "range_minus_mismatch": 24.0, "step_min_mismatch": 1.52,
           "step_max_mismatch": 1.66, "hysteresis_crossing_mismatch": 1.02}


def entries(corner, changes=None, drop=None):
    rows = []
    for sample in (1, 2, 3):
        for row, value in NOMINAL.items():
            value = (changes or {}).get((sample, row), value + 0.01 * sample)
            if (sample, row) != drop:
                rows.append((row, f"{corner} sample {sample}", value, "mV"))
    return rows


def test_draws_known_answer():
    found = crossings_mismatch.draws(entries("ff_cold"), "ff_cold")
    assert found[2]["range_plus_mismatch"] == pytest.approx(22.92)
    assert found[3]["step_max_mismatch"] == pytest.approx(1.69)


def test_misses_in_either_order():
    low_first = {(1, "range_plus_mismatch"): 19.5, (3, "step_max_mismatch"): 2.05}
    low_last = {(3, "range_plus_mismatch"): 19.5, (1, "step_max_mismatch"): 2.05}
    first = crossings_mismatch.misses(crossings_mismatch.draws(entries("ss_hot", low_first), "ss_hot"))
    last = crossings_mismatch.misses(crossings_mismatch.draws(entries("ss_hot", low_last), "ss_hot"))
    assert first == [(1, "range_plus_mismatch", 19.5), (3, "step_max_mismatch", 2.05)]
    assert last == [(1, "step_max_mismatch", 2.05), (3, "range_plus_mismatch", 19.5)]


def test_limits_sides():
    inside = {(2, "step_min_mismatch"): 1.40, (2, "hysteresis_crossing_mismatch"): 1.2}
    outside = {(2, "step_min_mismatch"): 1.39, (2, "hysteresis_crossing_mismatch"): 0.79}
    assert crossings_mismatch.misses(crossings_mismatch.draws(entries("rc_wcs", inside), "rc_wcs")) == []
    assert len(crossings_mismatch.misses(crossings_mismatch.draws(entries("rc_wcs", outside), "rc_wcs"))) == 2


def test_missing_draw_fails():
    with pytest.raises(records.RecordError, match="sample 3 step_min_mismatch"):
        crossings_mismatch.draws(entries("rc_bcs", drop=(3, "step_min_mismatch")), "rc_bcs")


def test_figure_from_another_corner_fails():
    with pytest.raises(records.RecordError):
        crossings_mismatch.draws(entries("ff_cold"), "ss_cold")


def test_document_lists_a_miss():
    found = {"ss_hot": crossings_mismatch.draws(entries("ss_hot", {(1, "range_plus_mismatch"): 19.5}), "ss_hot")}
    text = crossings_mismatch.document(found, [], "abc")
    assert "- ss_hot sample 1: range_plus_mismatch 19.5" in text
    assert "19.5 (not met)" in text
