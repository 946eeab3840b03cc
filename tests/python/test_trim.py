import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import trim  # noqa: E402

CODES = sorted(set(trim.CARRY_CODES) | {-c for c in trim.CARRY_CODES})


def records(step=1.7e-3, offset=0.4e-3, hysteresis=1.0, sel=0, bend=None):
    lines = []
    for code in CODES:
        centre = offset + code * step
        if bend and code == bend[0]:
            centre += bend[1]
        half = 0.5 * hysteresis * step
        lines.append(f"trip sel={sel} code={code} up={centre + half:.9g} down={centre - half:.9g}")
    return lines


def run(lines):
    return trim.figures(*trim.parse(lines + ["kick case=carry7 flips=0"]))


def test_linear_trim_known_answer():
    result = run(records())
    assert result["range_pos_mv"] == pytest.approx(25.5, abs=1e-6)
    assert result["range_neg_mv"] == pytest.approx(25.5, abs=1e-6)
    assert result["step_max_mv"] == pytest.approx(1.7, abs=1e-6)
    assert result["step_min_mv"] == pytest.approx(1.7, abs=1e-6)
    assert result["hysteresis_steps"] == pytest.approx(1.0, abs=1e-6)
    assert result["kick_flips"] == 0


def test_bent_carry_sets_extremes():
    # code 8 sits 0.5 mV high: the 7 to 8 step grows and 8 to 7 on the other side stays
    result = run(records(bend=(8, 0.5e-3)))
    assert result["step_max_mv"] == pytest.approx(2.2, abs=1e-6)
    assert result["step_min_mv"] == pytest.approx(1.7, abs=1e-6)


def test_half_hysteresis_is_not_doubled():
    assert run(records(hysteresis=0.5))["hysteresis_steps"] == pytest.approx(0.5, abs=1e-6)


def test_worst_sel_in_both_orders():
    small = records(step=1.5e-3, sel=0, hysteresis=0.7)
    large = records(step=1.9e-3, sel=15, hysteresis=1.1)
    for lines in (small + large, large + small):
        result = run(lines)
        assert result["range_pos_mv"] == pytest.approx(22.5, abs=1e-6)
        assert result["step_max_mv"] == pytest.approx(1.9, abs=1e-6)
        assert result["step_min_mv"] == pytest.approx(1.5, abs=1e-6)
        assert result["hysteresis_steps"] == pytest.approx(0.7, abs=1e-6)


def test_swapped_edges_read_negative_hysteresis():
    assert run(records(hysteresis=-1.0))["hysteresis_steps"] == pytest.approx(-1.0, abs=1e-6)


def test_wrong_trim_sign_fails():
    with pytest.raises(trim.TripError, match="wrong way"):
        run(records(step=-1.7e-3))


def test_kick_flips_are_summed():
    lines = records() + ["kick case=carry7 flips=1", "kick case=carryminus7 flips=1"]
    assert trim.figures(*trim.parse(lines))["kick_flips"] == 2


def test_missing_code_fails():
    lines = [line for line in records() if "code=15 " not in line]
    with pytest.raises(trim.TripError, match="codes \\[15\\]"):
        run(lines)


def test_garbled_record_fails():
    lines = records()
    lines[3] = lines[3].replace("up=", "up=x")
    with pytest.raises(trim.TripError):
        run(lines)


def test_no_kick_record_fails():
    with pytest.raises(trim.TripError, match="kick"):
        trim.figures(*trim.parse(records()))


def test_missing_file_fails(tmp_path):
    assert trim.main(["trim.py", str(tmp_path / "absent.log")]) == 1


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(records() + ["kick case=carry7 flips=0"]) + "\n")
    assert trim.main(["trim.py", str(log)]) == 0
    out = capsys.readouterr().out
    assert "range_pos_mv = 25.5" in out
    assert "kick_flips = 0" in out
