import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import crossings_mismatch, records  # noqa: E402


def entries(corner, plus, minus):
    rows = [("range_plus_mismatch", f"{corner} sample {n}", value, "mV") for n, value in enumerate(plus, 1)]
    rows += [("range_minus_mismatch", f"{corner} sample {n}", value, "mV") for n, value in enumerate(minus, 1)]
    return rows


def test_draws_known_answer():
    found = crossings_mismatch.draws(entries("ff_cold", [22.9, 23.3, 23.9], [24.0, 25.4, 23.7]), "ff_cold")
    assert found[2] == {"range_plus_mismatch": 23.3, "range_minus_mismatch": 25.4}


def test_worst_picks_smallest_in_either_order():
    first = crossings_mismatch.draws(entries("ss_hot", [19.5, 23.0, 22.0], [21.0, 22.0, 24.0]), "ss_hot")
    second = crossings_mismatch.draws(entries("ss_hot", [23.0, 22.0, 24.0], [21.0, 19.5, 22.0]), "ss_hot")
    assert crossings_mismatch.worst(first) == (19.5, 1, "range_plus_mismatch")
    assert crossings_mismatch.worst(second) == (19.5, 2, "range_minus_mismatch")


def test_missing_draw_fails():
    rows = entries("rc_bcs", [22.0, 23.0, 24.0], [22.0, 23.0, 24.0])[:-1]
    with pytest.raises(records.RecordError, match="sample 3 range_minus_mismatch"):
        crossings_mismatch.draws(rows, "rc_bcs")


def test_figure_from_another_corner_fails():
    with pytest.raises(records.RecordError):
        crossings_mismatch.draws(entries("ff_cold", [22.0, 23.0, 24.0], [22.0, 23.0, 24.0]), "ss_cold")


def test_document_lists_a_miss():
    found = {"ss_hot": crossings_mismatch.draws(entries("ss_hot", [19.5, 23.0, 22.0], [21.0, 22.0, 24.0]), "ss_hot")}
    text = crossings_mismatch.document(found, [], "abc")
    assert "- ss_hot sample 1: 19.50 mV (range_plus_mismatch)" in text
    assert "not met" in text
