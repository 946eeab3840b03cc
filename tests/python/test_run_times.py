import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import run_times  # noqa: E402

START = 1_800_000_000


def run_folder(base, relative, seconds, kind="deck", post=None, log="done\n"):
    folder = base / relative
    folder.mkdir(parents=True)
    start_name, end_name = ("run.log.cmd", "run.log") if kind == "deck" else ("command.log.cmd", "command.log")
    start = folder / start_name
    start.write_text("ngspice -b run.sp\n")
    os.utime(start, (START, START))
    end = folder / end_name
    end.write_text(log)
    os.utime(end, (START + seconds, START + seconds))
    if post is not None:
        later = folder / "post.log"
        later.write_text("figure = 1\n")
        os.utime(later, (START + post, START + post))
    return folder


def test_runs_add_up_by_bench_and_corner(tmp_path):
    main = tmp_path / "fieldtrim"
    run_folder(main, "spec/wake/typical", 300)
    run_folder(main, "spec/residual/typical_sample_1", 100)
    run_folder(main, "spec/residual/typical_sample_2", 120)
    run_folder(main, "spec/model/fast_hot", 200, kind="command")
    rows = {row[1:4]: (row[4], row[6]) for row in run_times.table(tmp_path)}
    assert rows[("spec", "wake", "typical")] == (1, 300)
    assert rows[("spec", "residual", "typical")] == (2, 220)
    assert rows[("spec", "model", "fast_hot")] == (1, 200)


def test_post_script_counts_to_its_own_end(tmp_path):
    run_folder(tmp_path / "fieldtrim", "spec/trim/slow_cold", 400, post=430)
    (row,) = run_times.table(tmp_path)
    assert row[6] == 430


def test_fault_runs_are_kept_apart_and_its_own_folder_skipped(tmp_path):
    main = tmp_path / "fieldtrim"
    run_folder(main, "spec/model/typical", 250, kind="command")
    run_folder(main, "faults/step_diode_five_units", 760)
    run_folder(main, "faults/step_diode_five_units/run/spec/model/typical", 240, kind="command")
    run_folder(main, "faults/step_diode_five_units/run/spec/model/slow_cold", 260, kind="command")
    rows = {row[1:4]: (row[4], row[6]) for row in run_times.table(tmp_path)}
    assert rows[("fault step_diode_five_units", "model", "typical")] == (1, 240)
    assert rows[("fault step_diode_five_units", "model", "slow_cold")] == (1, 260)
    assert sum(seconds for _, seconds in rows.values()) == 750


def test_configurations_in_both_orders(tmp_path):
    run_folder(tmp_path / "b_config", "spec/core/typical", 30)
    run_folder(tmp_path / "a_config", "spec/core/typical", 20)
    rows = run_times.table(tmp_path)
    assert [(row[0], row[6]) for row in rows] == [("a_config", 20), ("b_config", 30)]


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "fieldtrim" / "spec" / "wake" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(run_times.TableError):
        run_times.table(tmp_path)


def test_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path / "fieldtrim", "spec/wake/typical", -5)
    with pytest.raises(run_times.TableError):
        run_times.table(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    (tmp_path / "fieldtrim").mkdir()
    with pytest.raises(run_times.TableError):
        run_times.table(tmp_path)
    assert run_times.main([str(tmp_path / "absent")]) == 1


def test_stray_run_folder_fails(tmp_path):
    run_folder(tmp_path / "fieldtrim", "somewhere/else", 10)
    with pytest.raises(run_times.TableError):
        run_times.table(tmp_path)


def test_time_from_the_last_rusage_of_a_deck(tmp_path):
    log = ("trip sel=0 code=0 up=1 down=0\n"
           "Total analysis time (seconds) = 12.5\n"
           "Total analysis time (seconds) = 317.25\n")
    run_folder(tmp_path / "fieldtrim", "spec/trim/typical", 330, log=log)
    (row,) = run_times.table(tmp_path)
    assert row[4:] == (1, 317.25, 330, 0)


def test_cpu_of_a_command_adds_its_decks_not_the_corner(tmp_path):
    log = ("ngspice CPU time of range.sp: 60.0 s\n"
           "ngspice CPU time of calibrate.sp: 74.5 s\n"
           "ngspice CPU time of the corner: 134.5 s\n"
           "code_error = 0\n")
    run_folder(tmp_path / "fieldtrim", "spec/model/typical", 150, kind="command", log=log)
    run_folder(tmp_path / "fieldtrim", "spec/logic/typical", 30, kind="command")
    rows = {row[2]: row[4:] for row in run_times.table(tmp_path)}
    assert rows["model"] == (1, 134.5, 150, 0)
    assert rows["logic"] == (1, 0.0, 30, 1)


def test_garbled_time_fails(tmp_path):
    run_folder(tmp_path / "fieldtrim", "spec/wake/typical", 300,
               log="Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(run_times.TableError):
        run_times.table(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1
