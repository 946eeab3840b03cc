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


def headroom(sel=0, pair_a=0.30, pair_b=0.31, fold=0.15, mirror=0.18):
    return f"headroom sel={sel} pair_a={pair_a} pair_b={pair_b} fold={fold} mirror={mirror}"


def run(lines):
    sels = sorted({int(line.split()[1][4:]) for line in lines if line.startswith("trip ")})
    extra = [headroom(sel) for sel in sels if not any(line.startswith(f"headroom sel={sel} ") for line in lines)]
    return trim.figures(*trim.parse(lines + extra + ["kick case=carry7 flips=0"]))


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
    lines = records() + [headroom(), "kick case=carry7 flips=1", "kick case=carryminus7 flips=1"]
    assert trim.figures(*trim.parse(lines))["kick_flips"] == 2


def test_headroom_known_answer():
    result = run(records() + [headroom(pair_a=0.29, pair_b=0.31, fold=0.14, mirror=0.18)])
    assert result["pair_vsd_min_mv"] == pytest.approx(290, abs=1e-6)
    assert result["cascode_vds_min_mv"] == pytest.approx(140, abs=1e-6)


def test_headroom_worst_in_both_orders():
    low = [headroom(sel=0, pair_a=0.31, pair_b=0.28, fold=0.30, mirror=0.19)]
    high = [headroom(sel=15, pair_a=0.55, pair_b=0.56, fold=0.12, mirror=0.19)]
    lines = records(sel=0) + records(sel=15)
    for extra in (low + high, high + low):
        result = run(lines + extra)
        assert result["pair_vsd_min_mv"] == pytest.approx(280, abs=1e-6)
        assert result["cascode_vds_min_mv"] == pytest.approx(120, abs=1e-6)


def test_missing_headroom_fails():
    lines = records(sel=0) + records(sel=15) + [headroom(sel=0), "kick case=carry7 flips=0"]
    with pytest.raises(trim.TripError, match="sel 15: no headroom"):
        trim.figures(*trim.parse(lines))


def test_garbled_headroom_fails():
    for bad in ({"fold": "nan mV"}, {"mirror": "nan"}, {"pair_b": "0.3x"}):
        with pytest.raises(trim.TripError, match="headroom"):
            run(records() + [headroom(**bad)])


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
    log.write_text("\n".join(records() + [headroom(), "kick case=carry7 flips=0"]) + "\n")
    assert trim.main(["trim.py", str(log)]) == 0
    out = capsys.readouterr().out
    assert "range_pos_mv = 25.5" in out
    assert "kick_flips = 0" in out
    assert "pair_vsd_min_mv = 300" in out
