import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import drift  # noqa: E402

HYSTERESIS = 1.6e-3


def band(sweep, temp, inject, code, centre):
    up, down = centre + HYSTERESIS / 2, centre - HYSTERESIS / 2
    return f"band sweep={sweep} temp={temp} inject={inject} code={code} up={up:.9g} down={down:.9g}"


def records(step_cold=1.5e-3, step_hot=2.0e-3, offset=0.3e-3, tap_hot=0.2437, ramp_shift=0.0):
    """A linear trim whose step grows with temperature, run through as the bench does."""
    step = {-40: step_cold, 95: step_hot}
    lines = ["tap temp=-40 v=0.2366", f"tap temp=95 v={tap_hot}", "tap temp=-40 v=0.2366"]

    def centre(temp, inject, code):
        return 1e-3 * inject + offset + code * step[temp]

    picks = {}
    for temp in (-40, 95):
        lines.append(band("dc", temp, 15, 15, centre(temp, 15, 15)))
        lines.append(band("dc", temp, 15, -15, centre(temp, 15, -15)))
        for inject in (15, -15):
            code = round(-(1e-3 * inject + offset) / step[temp])
            picks[(temp, inject)] = code
            lines.append(band("dc", temp, inject, code, centre(temp, inject, code)))
            lines.append(f"pick temp={temp} inject={inject} code={code}")
    for near, far in ((-40, 95), (95, -40)):
        for inject in (15, -15):
            code = picks[(near, inject)]
            if code != picks[(far, inject)]:
                lines.append(band("dc", far, inject, code, centre(far, inject, code)))
    worst = (95, -15, picks[(-40, -15)])
    lines.append(band("ramp", *worst, centre(*worst) + ramp_shift))
    return lines


def run(lines):
    return drift.figures(*drift.parse(lines))


def test_known_answer():
    # -15 mV: -14.7 mV at code 0, cold code 10 (+0.3 mV), read hot at +5.3 mV
    result = run(records())
    assert result["step_ratio"] == pytest.approx(2.0 / 1.5, rel=1e-6)
    assert result["step_cold_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result["drift_mv"] == pytest.approx(5.3, abs=1e-6)


def test_flat_step_has_only_the_rounding_left():
    result = run(records(step_cold=1.7e-3, step_hot=1.7e-3))
    assert result["step_ratio"] == pytest.approx(1.0, abs=1e-9)
    # +15.3 mV / 1.7 mV = 9.0 codes, -14.7 mV / 1.7 mV = 8.65 codes: 0.6 mV left at code 9
    assert result["drift_mv"] == pytest.approx(0.6, abs=1e-6)


def test_worst_far_end_in_both_orders():
    lines = records()
    bands = [line for line in lines if line.startswith("band ")]
    others = [line for line in lines if not line.startswith("band ")]
    forward = run(others + bands)
    backward = run(others + bands[::-1])
    assert forward == backward
    # shrinking step: the cold to hot direction is no longer the worst
    assert run(records(step_cold=2.0e-3, step_hot=1.5e-3))["step_ratio"] == pytest.approx(0.75)


def test_ramp_sets_the_worst_when_larger():
    assert run(records(ramp_shift=0.05e-3))["drift_mv"] == pytest.approx(5.35, abs=1e-6)


def test_ramp_far_from_dc_fails():
    with pytest.raises(drift.DriftError, match="differ by 0.500 mV"):
        run(records(ramp_shift=0.5e-3))


def test_wrong_pick_fails():
    lines = [line.replace("pick temp=-40 inject=15 code=-10", "pick temp=-40 inject=15 code=-9")
             for line in records()]
    lines.append(band("dc", -40, 15, -9, 15.3e-3 - 9 * 1.5e-3))
    with pytest.raises(drift.DriftError, match="nearer zero"):
        run(lines)


def test_same_temperature_fails():
    with pytest.raises(drift.DriftError, match="own temperatures"):
        run(records(tap_hot=0.2366))


def test_missing_far_band_fails():
    lines = [line for line in records() if not line.startswith("band sweep=dc temp=95 inject=15 code=-10")]
    with pytest.raises(drift.DriftError, match="no band at 95 C"):
        run(lines)


def test_garbled_record_fails():
    lines = records()
    lines[4] = lines[4].replace("up=", "up=x")
    with pytest.raises(drift.DriftError, match="not a number"):
        run(lines)
    with pytest.raises(drift.DriftError, match="cannot read"):
        run(records() + ["band sweep=dc temp=95 code=3 up=1 down=0"])
    with pytest.raises(drift.DriftError, match="cannot read"):
        run(records() + ["tap temp=95 0.2437"])


def test_missing_file_fails(tmp_path):
    assert drift.main(["drift.py", str(tmp_path / "run.log")]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert drift.main(["drift.py", str(empty)]) == 1


def test_band_read_twice_must_agree():
    lines = records()
    again = [line for line in lines if line.startswith("band sweep=dc temp=95 inject=15 code=15")][0]
    assert run(lines + [again])["drift_mv"] == pytest.approx(5.3, abs=1e-6)
    moved = again.replace("up=", "up=0.00")
    with pytest.raises(drift.DriftError):
        run(lines + [moved])
