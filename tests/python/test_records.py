import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import crossings, records, sweep  # noqa: E402

# RUN LOGS


def test_figures_and_taps_known_answer():
    lines = ["residual_mv = 0.412", "hysteresis_mv = 1.75", "tap sel=15 v=0.3497", "tap sel=0 v=0.0999", "ramp rsense=1e4"]
    assert records.figures(lines) == {"residual_mv": pytest.approx(0.412), "hysteresis_mv": pytest.approx(1.75)}
    assert records.taps(lines) == {15: pytest.approx(0.3497), 0: pytest.approx(0.0999)}


def test_garbled_figure_fails():
    with pytest.raises(records.RecordError):
        records.figures(["residual_mv = 0.4.1"])
    with pytest.raises(records.RecordError):
        records.taps(["tap sel=0 v=nothing"])


def test_row_verdicts():
    lines = ["trim typical: 1 run", "row delay, met on the schematic: 38.6 ns at ss_hot", "row kick, not met on the schematic: 1 flips"]
    verdicts = records.row_verdicts(lines)
    assert verdicts["delay"][0] == "met on the schematic"
    assert verdicts["kick"] == ("not met on the schematic", "1 flips")


def test_values_csv(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndelay,ss_hot,38.6,ns,schematic\n")
    assert records.values(path) == [("delay", "ss_hot", pytest.approx(38.6), "ns")]
    with pytest.raises(records.RecordError):
        records.values(tmp_path / "missing.csv")
    path.write_text("row,value\ndelay,38.6\n")
    with pytest.raises(records.RecordError):
        records.values(path)
    path.write_text("row,where,value,unit,netlist\ndelay,ss_hot,fast,ns,schematic\n")
    with pytest.raises(records.RecordError):
        records.values(path)


def test_rst_table_shape():
    text = records.rst_table(["A", "B"], [["", "2"]]).splitlines()
    assert text[3].startswith("-  2")
    with pytest.raises(records.RecordError):
        records.rst_table(["A", "B"], [["1"]])

# SWEEP


def range_values(plus, minus):
    return [("trim_range_plus", "fast_hot", plus, "mV"), ("trim_range_minus", "fast_hot", minus, "mV")]


def test_mean_step_known_answer():
    assert sweep.mean_step(range_values(24.0, 27.0)) == pytest.approx(1.7e-3)
    assert sweep.mean_step(range_values(27.0, 24.0)) == pytest.approx(1.7e-3)


def test_mean_step_missing_or_absurd_fails():
    with pytest.raises(records.RecordError):
        sweep.mean_step(range_values(24.0, 27.0)[:1])
    with pytest.raises(records.RecordError):
        sweep.mean_step(range_values(2400.0, 2700.0))


def test_offsets_span_two_steps_in_tenths():
    values = sweep.offsets(2.0e-3)
    assert len(values) == 21
    assert values[0] == 0
    assert values[1] == pytest.approx(0.2e-3)
    assert values[-1] == pytest.approx(4.0e-3)


def test_point_known_answer_and_missing_figures():
    lines = ["edges rising=1 falling=1 done=1", "residual_mv = 0.62", "sweep offset=-1.5e-03", "code = 2"]
    assert sweep.point(lines, "log") == (pytest.approx(-1.5e-3), 2, pytest.approx(0.62))
    with pytest.raises(records.RecordError):
        sweep.point(lines[:2], "log")
    with pytest.raises(records.RecordError):
        sweep.point(["residual_mv = 0.62", "code = 2"], "log")
    with pytest.raises(records.RecordError):
        sweep.point(["sweep offset=0.1.2", "residual_mv = 0.62", "code = 2"], "log")


def test_points_keep_a_failed_run(tmp_path):
    good = tmp_path / "spec/sweep/fast_hot_a/run.log"
    bad = tmp_path / "spec/sweep/fast_hot_b/run.log"
    good.parent.mkdir(parents=True)
    bad.parent.mkdir(parents=True)
    good.write_text("sweep offset=0.002\nresidual_mv = 0.3\ncode = -1\n")
    bad.write_text("timestep too small\n")
    found, failed = sweep.points(tmp_path)
    assert found == [(pytest.approx(0.002), -1, pytest.approx(0.3))]
    assert len(failed) == 1 and "no" in failed[0]


def test_sweep_table_in_steps():
    text = sweep.table({"fast_hot": [(4.0e-3, 3, 0.5), (2.0e-3, 2, 1.6)]}, {"fast_hot": 2.0e-3})
    lines = [line for line in text.splitlines() if line.startswith("fast_hot")]
    assert "1.00" in lines[0] and "1.600" in lines[0]
    assert "2.00" in lines[1] and "0.500" in lines[1]
    with pytest.raises(records.RecordError):
        sweep.table({}, {})

# CROSSINGS


def result(values, verdicts, taps=None):
    return {"values": values, "verdicts": verdicts, "taps": taps or {}, "failures": []}


def test_crossing_cells_carry_missed_verdicts():
    results = {
        "ss_cold": result({"delay": 38.64}, {"delay": ("met on the schematic", "")}),
        "ss_hot": result({"delay": 412.0}, {"delay": ("not met on the schematic", "")}),
        "rc_wcs": result({}, {"delay": ("not measured", "")}),
    }
    assert crossings.cell(results, "ss_cold", "delay") == "38.64"
    assert crossings.cell(results, "ss_hot", "delay") == "412 (not met on the schematic)"
    assert crossings.cell(results, "rc_wcs", "delay") == "not measured"


def test_crossing_table_lists_taps_and_needs_a_row():
    results = {"ss_cold": result({"delay": 38.64}, {"delay": ("met on the schematic", "")}, {0: 0.1001, 15: 0.3502})}
    text = crossings.table(results, {"delay": "ns"}, {"delay": "Propagation delay"})
    assert "Propagation delay" in text and "350.20" in text and "100.10" in text
    with pytest.raises(records.RecordError):
        crossings.table({"ss_cold": result({}, {})}, {}, {})
