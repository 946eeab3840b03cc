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


def test_wakeups_known_answer_and_garbled():
    lines = ["wake 2 done=0.00013 out=1.32 edges_after_done=0", "wake 2 ok=1 time_us=20.0013 code=1",
             "wake 3 ok=0 time_us=70 code=-13"]
    assert records.wakeups(lines) == {2: (True, pytest.approx(20.0013), 1), 3: (False, pytest.approx(70), -13)}
    with pytest.raises(records.RecordError):
        records.wakeups(["wake 3 ok=1 time_us=3l code=12"])


def test_row_verdicts():
    lines = ["trim typical: 1 run", "row delay, met on the schematic: 38.6 ns at ss_hot", "row kick, not met on the schematic: 1 flips"]
    verdicts = records.row_verdicts(lines)
    assert verdicts["delay"][0] == "met on the schematic"
    assert verdicts["kick"] == ("not met on the schematic", "1 flips")


def test_run_summaries_tell_runs_from_failures():
    lines = [
        "trim ss_cold: range_pos_mv=24.1, step_max_mv=1.9 and 4 more",
        "residual typical mismatch: residual_mv=0.21..0.65(sigma 0.22), code=0..7",
        "delay ss_hot: timestep too small; see build/crossings/ss_hot/spec/delay/ss_hot/run.log",
        "offset typical: 1 of 3 runs failed: ngspice stopped",
        "wake fast_hot: alarm_ok=none, wake_us=31",
        "row delay, met on the schematic: 38.6 ns at ss_hot",
    ]
    found = records.run_summaries(lines, ("trim", "residual", "delay", "offset", "wake"))
    assert found["trim ss_cold"][0] is True
    assert found["residual typical mismatch"][0] is True
    assert found["delay ss_hot"] == (False, lines[2].split(": ", 1)[1])
    assert found["offset typical"][0] is False
    assert found["wake fast_hot"][0] is False
    assert len(found) == 5
    assert records.run_summaries(lines, ("sweep",)) == {}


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
    lines = ["edges rising=1 falling=1 done=1", "residual_mv = 0.62", "centre_mv = -0.62",
             "sweep offset=-1.5e-03", "code = 2"]
    assert sweep.point(lines, "log") == (pytest.approx(-1.5e-3), 2, pytest.approx(0.62), pytest.approx(-0.62))
    with pytest.raises(records.RecordError):
        sweep.point(lines[:2], "log")
    with pytest.raises(records.RecordError):
        sweep.point(["residual_mv = 0.62", "code = 2"], "log")
    with pytest.raises(records.RecordError):
        sweep.point(["sweep offset=0.1.2", "residual_mv = 0.62", "centre_mv = 0.62", "code = 2"], "log")
    with pytest.raises(records.RecordError, match="disagree"):
        sweep.point(["sweep offset=0.001", "residual_mv = 0.62", "centre_mv = 0.26", "code = 2"], "log")


def test_points_keep_a_failed_run(tmp_path):
    good = tmp_path / "spec/sweep/fast_hot_a/run.log"
    bad = tmp_path / "spec/sweep/fast_hot_b/run.log"
    good.parent.mkdir(parents=True)
    bad.parent.mkdir(parents=True)
    good.write_text("sweep offset=0.002\nresidual_mv = 0.3\ncentre_mv = -0.3\ncode = -1\n")
    bad.write_text("timestep too small\n")
    found, failed = sweep.points(tmp_path)
    assert found == [(pytest.approx(0.002), -1, pytest.approx(0.3), pytest.approx(-0.3))]
    assert len(failed) == 1 and "no" in failed[0]


def test_points_garbled_offset_is_a_failure(tmp_path):
    log = tmp_path / "spec/sweep/ss_hot_a/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("sweep offset=0.0o2\nresidual_mv = 0.3\ncentre_mv = 0.3\ncode = 1\n")
    found, failed = sweep.points(tmp_path)
    assert found == [] and len(failed) == 1 and "not a number" in failed[0]


def test_offsets_follow_the_step():
    small, large = sweep.offsets(1.45e-3), sweep.offsets(2.9e-3)
    assert small[10] == pytest.approx(1.45e-3)
    assert large[10] == pytest.approx(2 * small[10])
    assert all(later > earlier for earlier, later in zip(small, small[1:]))


def test_sweep_table_in_steps():
    text = sweep.table({"fast_hot": [(4.0e-3, 3, 0.5, 0.5), (2.0e-3, 2, 1.6, -1.6)]}, {"fast_hot": 2.0e-3})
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


def write_corner(folder, corner, values_text=None, trim_log=None):
    (folder / "spec/trim" / corner).mkdir(parents=True)
    if values_text is not None:
        (folder / "spec/values.csv").write_text(values_text)
    if trim_log is not None:
        (folder / "spec/trim" / corner / "run.log").write_text(trim_log)


def test_corner_result_reads_figures_taps_and_verdicts(tmp_path):
    write_corner(tmp_path, "ss_cold", "row,where,value,unit,netlist\ndelay,ss_cold,41.2,ns,schematic\n"
                 "trim_range_plus,ss_cold,22.5,mV,schematic\n", "tap sel=0 v=0.1003\ntap sel=15 v=0.3488\n")
    (tmp_path / "spec/wake/ss_cold").mkdir(parents=True)
    (tmp_path / "spec/wake/ss_cold/run.log").write_text("wake 1 ok=1 time_us=20.0016 code=1\nwake 3 ok=0 time_us=70 code=-15\n")
    text = ("trim ss_cold: range_pos_mv=22.5, step_min_mv=1.41\ndelay ss_cold: delay_ns=41.2\nwake ss_cold: alarm_ok=0\n"
            "row delay, met on the schematic: 41.2 ns at ss_cold\n"
            "row trim_range_plus, not met on the schematic: 22.5 mV at ss_cold\n")
    result = crossings.corner_result("ss_cold", text, tmp_path)
    assert result["failures"] == []
    assert result["values"] == {"delay": pytest.approx(41.2), "trim_range_plus": pytest.approx(22.5)}
    assert result["taps"] == {0: pytest.approx(0.1003), 15: pytest.approx(0.3488)}
    assert result["verdicts"]["trim_range_plus"][0] == "not met on the schematic"
    assert crossings.cell({"ss_cold": result}, "ss_cold", "trim_range_plus") == "22.5 (not met on the schematic)"
    assert result["wakes"] == {1: (True, pytest.approx(20.0016), 1), 3: (False, pytest.approx(70), -15)}
    table = crossings.table({"ss_cold": result}, {}, {})
    assert [line.split()[-1] for line in table.splitlines() if line.startswith("Code after wake-up")] == ["1", "-15"]


def test_corner_result_keeps_failed_and_missing_runs(tmp_path):
    write_corner(tmp_path, "ff_hot_low")
    text = "trim ff_hot_low: timestep too small; see run.log\n"
    result = crossings.corner_result("ff_hot_low", text, tmp_path)
    assert any("timestep too small" in line for line in result["failures"])
    assert any(line.startswith("delay: no run summary") for line in result["failures"])
    assert any("values.csv" in line for line in result["failures"])
    assert result["values"] == {} and result["taps"] == {}


def test_corner_result_garbled_tap_fails(tmp_path):
    write_corner(tmp_path, "rc_wcs", "row,where,value,unit,netlist\n", "tap sel=15 v=high\n")
    text = "trim rc_wcs: range_pos_mv=24\ndelay rc_wcs: delay_ns=40\nwake rc_wcs: alarm_ok=1\n"
    result = crossings.corner_result("rc_wcs", text, tmp_path)
    assert len(result["failures"]) == 1 and "not a number" in result["failures"][0]


def test_crossing_table_lists_taps_and_needs_a_row():
    results = {"ss_cold": result({"delay": 38.64}, {"delay": ("met on the schematic", "")}, {0: 0.1001, 15: 0.3502})}
    text = crossings.table(results, {"delay": "ns"}, {"delay": "Propagation delay"})
    assert "Propagation delay" in text and "350.20" in text and "100.10" in text
    with pytest.raises(records.RecordError):
        crossings.table({"ss_cold": result({}, {})}, {}, {})


def test_points_file_round_trip(tmp_path):
    found = {"fast_hot": [(1.494e-3, 1, 0.74, -0.74), (0.0, 2, 0.58, 0.58)], "slow_cold": [(0.2e-3, -1, 0.1, 0.1)]}
    sweep.write_points(tmp_path / "points.csv", found, "abc123")
    again, commit = sweep.read_points(tmp_path / "points.csv")
    assert commit == "abc123"
    assert again["fast_hot"] == [(0.0, 2, 0.58, 0.58), (pytest.approx(1.494e-3), 1, 0.74, -0.74)]
    assert again["slow_cold"] == [(pytest.approx(0.2e-3), -1, 0.1, 0.1)]


def test_points_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(records.RecordError, match="make sweep"):
        sweep.read_points(tmp_path / "points.csv")
    path = tmp_path / "points.csv"
    path.write_text("corner,offset_v,code,residual_mv,centre_mv,commit\nfast_hot,0.001,1.5,0.2,0.2,abc\n")
    with pytest.raises(records.RecordError, match="not whole"):
        sweep.read_points(path)
    path.write_text("corner,offset_v,code\nfast_hot,0.001,1\n")
    with pytest.raises(records.RecordError, match="columns"):
        sweep.read_points(path)
    path.write_text("corner,offset_v,code,residual_mv,centre_mv,commit\nfast_hot,0.001,1,0.2,0.2,abc\n"
                    "fast_hot,0.002,1,0.2,0.2,def\n")
    with pytest.raises(records.RecordError, match="commits"):
        sweep.read_points(path)
