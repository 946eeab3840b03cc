import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from ftmeas import marginal  # noqa: E402

SEARCH = [
    "search tap=0.2331 rsense=10050.0",
    "some ngspice line",
    "search fall=0.0021 rise=0.0003",
]


def wake_line(wake, up, down, code=1, residual=None):
    if residual is None:
        residual = abs(up + down) / 2
    return (f"marginal wake={wake} offset=0.0021 done=1 code={code} up={up:.9g} down={down:.9g} "
            f"residual={residual:.9g}")


# SEARCH
def test_search_reads_tap_and_edges():
    found = marginal.parse_search(SEARCH)
    assert found == {"tap": 0.2331, "rsense": 10050.0, "fall": 0.0021, "rise": 0.0003}


def test_search_with_swapped_edges_fails():
    lines = SEARCH[:2] + ["search fall=0.0003 rise=0.0021"]
    with pytest.raises(marginal.MarginalError, match="no band"):
        marginal.parse_search(lines)


def test_search_without_edges_fails():
    with pytest.raises(marginal.MarginalError, match="fall, rise"):
        marginal.parse_search(SEARCH[:1])


def test_garbled_search_fails():
    with pytest.raises(marginal.MarginalError, match="not a number"):
        marginal.parse_search(["search tap=0.23x rsense=1e4", SEARCH[2]])
    with pytest.raises(marginal.MarginalError, match="cannot read"):
        marginal.parse_search(["search tap=0.23", SEARCH[2]])


def test_ramp_currents_straddle_the_tap():
    low, high = marginal.ramp_currents(0.233, 10e3)
    assert low == pytest.approx(22.8e-6)
    assert high == pytest.approx(23.8e-6)


def test_wake_offsets_lie_outside_the_band():
    first, second = marginal.wake_offsets(fall=3.0e-3, rise=1.0e-3)
    assert first == pytest.approx(0.8e-3)
    assert second == pytest.approx(3.2e-3)


# WAKE-UPS
def test_residual_is_half_the_sum_of_the_trips_in_mv():
    wakes = marginal.parse_wakes([wake_line(1, 2.0e-3, -0.8e-3), wake_line(2, 1.0e-3, -1.0e-3)])
    assert wakes[1]["residual_mv"] == pytest.approx(0.6)
    assert wakes[2]["residual_mv"] == pytest.approx(0.0, abs=1e-9)
    assert wakes[1]["code"] == 1


def test_worst_wake_in_either_order():
    for first, second in (((1.2e-3, -0.8e-3), (3.0e-3, 1.0e-3)), ((3.0e-3, 1.0e-3), (1.2e-3, -0.8e-3))):
        wakes = marginal.parse_wakes([wake_line(1, *first), wake_line(2, *second)])
        assert marginal.worst(wakes) == pytest.approx(2.0)


def test_negative_residual_reads_as_its_size():
    wakes = marginal.parse_wakes([wake_line(1, 0.5e-3, -2.5e-3), wake_line(2, 1e-3, -1e-3)])
    assert wakes[1]["residual_mv"] == pytest.approx(1.0)


def test_swapped_trips_fail():
    with pytest.raises(marginal.MarginalError, match="not above"):
        marginal.parse_wakes([wake_line(1, -0.8e-3, 2.0e-3), wake_line(2, 1e-3, -1e-3)])


def test_residual_that_does_not_follow_from_the_trips_fails():
    with pytest.raises(marginal.MarginalError, match="does not follow"):
        marginal.parse_wakes([wake_line(1, 2.0e-3, -0.8e-3, residual=1.2e-3),
                              wake_line(2, 1e-3, -1e-3)])


def test_unread_wake_counts_far_above_the_limit():
    unread = "marginal wake=2 offset=0.0003 done=0 code=15 edges_up=0 edges_down=1 unread"
    wakes = marginal.parse_wakes([wake_line(1, 1e-3, -1e-3), unread])
    assert wakes[2]["residual_mv"] == marginal.UNREAD_MV
    assert marginal.worst(wakes) == marginal.UNREAD_MV


def test_missing_or_repeated_wake_fails():
    with pytest.raises(marginal.MarginalError, match=r"no record of wake-up \[2\]"):
        marginal.parse_wakes([wake_line(1, 1e-3, -1e-3)])
    with pytest.raises(marginal.MarginalError, match="twice"):
        marginal.parse_wakes([wake_line(1, 1e-3, -1e-3), wake_line(1, 1e-3, -1e-3)])


def test_garbled_wake_fails():
    with pytest.raises(marginal.MarginalError, match="cannot read"):
        marginal.parse_wakes(["marginal wake=1 offset=0.002 code=1", wake_line(2, 1e-3, -1e-3)])
    with pytest.raises(marginal.MarginalError, match="not a number"):
        marginal.parse_wakes([wake_line(1, 1e-3, -1e-3).replace("up=", "up=nan"),
                              wake_line(2, 1e-3, -1e-3)])


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert marginal.main() == 2
