import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import drift, drift_draws  # noqa: E402

HYSTERESIS = 1.6e-3


def band(sweep, temp, inject, code, centre):
    up, down = centre + HYSTERESIS / 2, centre - HYSTERESIS / 2
    return f"band sweep={sweep} temp={temp} inject={inject} code={code} up={up:.9g} down={down:.9g}"


def records(offset_cold=0.3e-3, offset_hot=0.5e-3, step_cold=1.7e-3, step_hot=1.7e-3):
    """A linear trim whose code-0 centre moves from offset_cold to offset_hot, run through as the bench does."""
    offset = {-40: offset_cold, 95: offset_hot}
    step = {-40: step_cold, 95: step_hot}
    lines = ["tap temp=-40 v=0.2366", "tap temp=95 v=0.2437"]

    def centre(temp, inject, code):
        return 1e-3 * inject + offset[temp] + code * step[temp]

    picks = {}
    for temp in (-40, 95):
        lines.append(band("dc", temp, 15, 15, centre(temp, 15, 15)))
        lines.append(band("dc", temp, 15, -15, centre(temp, 15, -15)))
        for inject in (15, -15):
            code = round(-(1e-3 * inject + offset[temp]) / step[temp])
            picks[(temp, inject)] = code
            lines.append(band("dc", temp, inject, code, centre(temp, inject, code)))
            lines.append(f"pick temp={temp} inject={inject} code={code}")
    far_bands = []
    for near, far in ((-40, 95), (95, -40)):
        for inject in (15, -15):
            code = picks[(near, inject)]
            if code != picks[(far, inject)]:
                lines.append(band("dc", far, inject, code, centre(far, inject, code)))
            far_bands.append((far, inject, code))
    worst = max(far_bands, key=lambda key: abs(centre(*key)))
    lines.append(band("ramp", *worst, centre(*worst)))
    return lines


def read(lines, tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return drift_draws.read_draw(path)


def test_terms_known_answer(tmp_path):
    # -15 mV kept cold at code 9: +0.6 mV there, +0.2 mV of own drift, 0.8 mV hot
    result = read(records(), tmp_path)
    assert result["own_drift_mv"] == pytest.approx(0.2, abs=1e-6)
    worst = result["worst"]
    assert (worst["code"], worst["near"], worst["inject"]) == (9, -40, -15)
    assert worst["rounding_mv"] == pytest.approx(0.6, abs=1e-6)
    assert worst["own_mv"] == pytest.approx(0.2, abs=1e-6)
    assert worst["ratio_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["drift_mv"] == pytest.approx(0.8, abs=1e-6)


def test_step_part_and_sign_of_own_drift(tmp_path):
    # the centre falls 0.4 mV hot, so the code kept hot reads +0.4 mV more when cold
    result = read(records(offset_cold=0.5e-3, offset_hot=0.1e-3, step_hot=1.75e-3), tmp_path)
    assert result["own_drift_mv"] == pytest.approx(-0.4, abs=1e-6)
    worst = result["worst"]
    assert worst["own_mv"] == pytest.approx(0.4 if worst["near"] == 95 else -0.4, abs=1e-6)
    assert worst["ratio_mv"] == pytest.approx((0.05 if worst["near"] == -40 else -0.05) * worst["code"], abs=1e-6)
    assert worst["far_mv"] == pytest.approx(worst["rounding_mv"] + worst["own_mv"] + worst["ratio_mv"], abs=1e-6)


def test_worst_in_both_orders(tmp_path):
    lines = records()
    bands = [line for line in lines if line.startswith("band sweep=dc")]
    others = [line for line in lines if not line.startswith("band sweep=dc")]
    forward = read(others + bands, tmp_path)
    backward = read(others + bands[::-1], tmp_path)
    assert forward == backward
    assert forward["worst"]["far_mv"] == pytest.approx(0.8, abs=1e-6)


def test_largest_own_drift_named_in_both_orders():
    small = {"own_drift_mv": 0.1, "step_ratio": 1.0, "drift_mv": 0.5,
             "worst": {"code": 9, "near": -40, "inject": -15, "rounding_mv": 0.4, "own_mv": 0.1, "ratio_mv": 0.0}}
    large = dict(small, own_drift_mv=-0.3)
    for results in ({1: small, 2: large}, {1: large, 2: small}):
        text = drift_draws.document(results, [], "abc", 2)
        number = 2 if results[2] is large else 1
        assert f"The largest own drift is -0.300 mV, in draw {number}." in text


def test_missing_far_band_fails(tmp_path):
    lines = [line for line in records() if "temp=95 inject=-15 code=9 " not in line]
    with pytest.raises(drift.DriftError):
        read(lines, tmp_path)


def test_garbled_band_fails(tmp_path):
    lines = records()
    lines[3] = lines[3].replace("up=", "up=x")
    with pytest.raises(drift.DriftError):
        read(lines, tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="no file"):
        drift_draws.read_draw(tmp_path / "absent.log")
