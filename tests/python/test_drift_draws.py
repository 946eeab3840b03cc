import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import drift, drift_draws  # noqa: E402

HYSTERESIS = 1.6e-3
COLD, HOT = -40, 95
EXTRACTED_CELLS = "* The cells of bench drift\n* ft_core, extracted by Magic\n.subckt ft_core vdda vss\n.ends\n"


def band(sweep, temp, inject, code, centre):
    up, down = centre + HYSTERESIS / 2, centre - HYSTERESIS / 2
    return f"band sweep={sweep} temp={temp} inject={inject} code={code} up={up:.9g} down={down:.9g}"


def draw(offset_cold=-2.0e-3, offset_hot=-3.2e-3, step_cold=1.6e-3, step_hot=1.62e-3, match_shift=0.0):
    """Drift and own drift logs of a linear trim whose code-0 centre and step move with temperature."""
    offset = {COLD: offset_cold, HOT: offset_hot}
    step = {COLD: step_cold, HOT: step_hot}

    def centre(temp, inject, code):
        return 1e-3 * inject + offset[temp] + code * step[temp]

    lines = ["tap temp=-40 v=0.2366", "tap temp=95 v=0.2437", "tap temp=-40 v=0.2366"]
    picks = {}
    for temp in (COLD, HOT):
        lines.append(band("dc", temp, 15, 15, centre(temp, 15, 15)))
        lines.append(band("dc", temp, 15, -15, centre(temp, 15, -15)))
        for inject in (15, -15):
            code = round(-(1e-3 * inject + offset[temp]) / step[temp])
            picks[(temp, inject)] = code
            lines.append(band("dc", temp, inject, code, centre(temp, inject, code)))
            lines.append(f"pick temp={temp} inject={inject} code={code}")
    far_bands = []
    for near, far in ((COLD, HOT), (HOT, COLD)):
        for inject in (15, -15):
            code = picks[(near, inject)]
            far_bands.append((far, inject, code))
            if code != picks[(far, inject)]:
                lines.append(band("dc", far, inject, code, centre(far, inject, code)))
    worst = max(far_bands, key=lambda key: abs(centre(*key)))
    lines.append(band("ramp", *worst, centre(*worst)))

    own = ["tap temp=-40 v=0.2366", band("dc", COLD, 0, 0, offset_cold),
           band("dc", COLD, 15, 15, centre(COLD, 15, 15) + match_shift),
           "tap temp=95 v=0.2437", band("dc", HOT, 0, 0, offset_hot),
           f"own_drift_mv = {1e3 * (offset_hot - offset_cold):.6g}"]
    return lines, own


def test_known_answer():
    # +15 mV kept at 95 C: 11.8 mV / 1.62 mV gives code -7 at +0.46 mV, read at -40 C at
    # 13.0 - 7 x 1.6 = +1.8 mV, which is 0.46 + 1.2 own drift + 7 x 0.02 step-ratio term
    found = drift_draws.draw_figures(*draw())
    assert found["cold_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert found["hot_mv"] == pytest.approx(-3.2, abs=1e-6)
    assert found["own_mv"] == pytest.approx(-1.2, abs=1e-6)
    assert found["step_ratio"] == pytest.approx(1.0125, abs=1e-6)
    assert found["drift_mv"] == pytest.approx(1.8, abs=1e-6)
    assert found["kept"] == {(COLD, 15): -8, (COLD, -15): 11, (HOT, 15): -7, (HOT, -15): 11}
    worst = found["worst"]
    assert (worst["near"], worst["inject"], worst["code"]) == (HOT, 15, -7)
    assert worst["rounding_mv"] == pytest.approx(0.46, abs=1e-6)
    assert worst["own_mv"] == pytest.approx(1.2, abs=1e-6)
    assert worst["ratio_mv"] == pytest.approx(0.14, abs=1e-6)
    assert worst["sum_mv"] == pytest.approx(worst["far_mv"], abs=1e-6)
    assert worst["far_mv"] == pytest.approx(1.8, abs=1e-6)


def test_cold_to_hot_term_signs():
    # -8 kept at -40 C with +15 mV: 0.2 mV there, -1.16 mV at 95 C
    cases = drift_draws.draw_figures(*draw())["cases"]
    case = next(case for case in cases if case["near"] == COLD and case["inject"] == 15)
    assert case["code"] == -8
    assert case["rounding_mv"] == pytest.approx(0.2, abs=1e-6)
    assert case["own_mv"] == pytest.approx(-1.2, abs=1e-6)
    assert case["ratio_mv"] == pytest.approx(-0.16, abs=1e-6)
    assert case["far_mv"] == pytest.approx(-1.16, abs=1e-6)


def test_worst_in_both_orders():
    lines, own = draw()
    bands = [line for line in lines if line.startswith("band ")]
    others = [line for line in lines if not line.startswith("band ")]
    forward = drift_draws.draw_figures(others + bands, own)
    backward = drift_draws.draw_figures(others + bands[::-1], own[::-1])
    assert forward == backward
    # the same draw with the two ends swapped is worst from -40 C
    swapped = drift_draws.draw_figures(*draw(offset_cold=-3.2e-3, offset_hot=-2.0e-3,
                                             step_cold=1.62e-3, step_hot=1.6e-3))
    assert (swapped["worst"]["near"], swapped["worst"]["code"]) == (COLD, -7)
    assert swapped["own_mv"] == pytest.approx(1.2, abs=1e-6)


def result(own_mv, ratio, drift_mv):
    return {"own_mv": own_mv, "step_ratio": ratio, "drift_mv": drift_mv}


def test_summary_in_both_orders():
    first = {1: result(-1.2, 1.0, 1.7), 2: result(0.5, 1.02, 1.2), 3: result(0.3, 1.01, 1.5)}
    for results in (first, dict(reversed(list(first.items())))):
        figures = drift_draws.summary(results)
        assert figures["largest_own_mv"] == pytest.approx(-1.2)
        assert figures["largest_own_draw"] == 1
        assert figures["ratio_sigma"] == pytest.approx(0.01, abs=1e-9)
        assert figures["meeting"] == [2, 3]


def test_summary_of_nothing_fails():
    with pytest.raises(drift_draws.DrawError, match="no draw"):
        drift_draws.summary({})


def test_missing_own_band_fails():
    lines, own = draw()
    own = [line for line in own if "temp=95 inject=0" not in line]
    with pytest.raises(drift_draws.DrawError, match="95 C, 0 mV, code 0"):
        drift_draws.draw_figures(lines, own)


def test_another_draw_fails():
    with pytest.raises(drift_draws.DrawError, match="same draw"):
        drift_draws.draw_figures(*draw(match_shift=2e-3))


def test_garbled_own_band_fails():
    lines, own = draw()
    own = [line.replace("up=", "up=x") if "inject=0" in line else line for line in own]
    with pytest.raises(drift.DriftError, match="not a number"):
        drift_draws.draw_figures(lines, own)


def test_own_run_at_one_temperature_fails():
    lines, own = draw()
    own = [line.replace("v=0.2437", "v=0.2366") for line in own]
    with pytest.raises(drift.DriftError, match="own temperatures"):
        drift_draws.draw_figures(lines, own)


def write_run(sim, sample, lines, own, cells=EXTRACTED_CELLS):
    for bench, text in (("drift", lines), ("own_drift", own)):
        folder = drift_draws.run_folder(sim, bench, sample)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(text) + "\n")
        (folder / "cells.spice").write_text(cells)


def values(drift_mv=1.8, own_mv=-1.2, sample=1):
    return {("drift_mismatch", sample): drift_mv, ("own_drift_mismatch", sample): own_mv}


def test_read_draw(tmp_path):
    write_run(tmp_path, 1, *draw())
    assert drift_draws.read_draw(tmp_path, 1, values())["drift_mv"] == pytest.approx(1.8, abs=1e-6)
    assert drift_draws.extracted(tmp_path, [1])


def test_schematic_core_is_named(tmp_path):
    write_run(tmp_path, 1, *draw(), cells="* The cells of bench drift\n* ft_core\n")
    assert not drift_draws.extracted(tmp_path, [1])


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, 1, *draw())
    (drift_draws.run_folder(tmp_path, "own_drift", 1) / "run.log").unlink()
    with pytest.raises(drift_draws.DrawError, match="no file"):
        drift_draws.read_draw(tmp_path, 1, values())


def test_missing_value_fails(tmp_path):
    write_run(tmp_path, 1, *draw())
    with pytest.raises(drift_draws.DrawError, match="no value of own_drift_mismatch"):
        drift_draws.read_draw(tmp_path, 1, {("drift_mismatch", 1): 1.8, ("own_drift_mismatch", 2): -1.2})


def test_row_without_any_value_reads_the_log_alone(tmp_path):
    # signoff gives the row no value once one of its runs fails; the log's figures stand.
    write_run(tmp_path, 1, *draw())
    found = drift_draws.read_draw(tmp_path, 1, {("own_drift_mismatch", 1): -1.2})
    assert found["drift_mv"] == pytest.approx(1.8, abs=1e-6)
    with pytest.raises(drift_draws.DrawError, match="values.csv"):
        drift_draws.read_draw(tmp_path, 1, {("own_drift_mismatch", 1): -0.6})


def test_value_unlike_the_log_fails(tmp_path):
    write_run(tmp_path, 1, *draw())
    with pytest.raises(drift_draws.DrawError, match="values.csv 0.9000"):
        drift_draws.read_draw(tmp_path, 1, values(drift_mv=0.9))


def test_garbled_log_fails(tmp_path):
    lines, own = draw()
    write_run(tmp_path, 1, [line.replace("pick temp=95", "pick temp=9x") for line in lines], own)
    with pytest.raises(drift_draws.DrawError, match="cannot read pick"):
        drift_draws.read_draw(tmp_path, 1, values())


def test_row_values():
    entries = [("drift_mismatch", "typical sample 2", 1.6, "mV"), ("drift", "typical", 0.4, "mV"),
               ("own_drift_mismatch", "typical sample 2", 1.1, "mV")]
    assert drift_draws.row_values(entries) == {("drift_mismatch", 2): 1.6, ("own_drift_mismatch", 2): 1.1}
    with pytest.raises(drift_draws.DrawError, match="unexpected place"):
        drift_draws.row_values([("drift_mismatch", "fast_hot sample 2", 1.6, "mV")])


def fake_signoff(draws, broken=()):
    """Stands in for signoff sim: writes the run folders and values.csv of every draw."""
    def run(command, **_):
        sim = Path(command[command.index("--out") + 1])
        rows = ["row,where,value,unit,netlist"]
        for sample in range(1, draws + 1):
            lines, own = draw(offset_hot=(-3.2e-3 if sample == 1 else -2.3e-3))
            found = drift_draws.draw_figures(lines, own)
            write_run(sim, sample, lines, own)
            if sample not in broken:
                rows.append(f"drift_mismatch,typical sample {sample},{found['drift_mv']:.6g},mV,schematic")
            rows.append(f"own_drift_mismatch,typical sample {sample},{found['own_mv']:.6g},mV,schematic")
        (sim / "spec/values.csv").write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


def test_smoke_run_writes_under_build(tmp_path, monkeypatch):
    monkeypatch.setattr(drift_draws, "OUT", tmp_path / "build")
    monkeypatch.setattr(drift_draws, "RECORD", tmp_path / "doc.rst")
    monkeypatch.setattr(drift_draws.subprocess, "run", fake_signoff(2))
    monkeypatch.setattr(drift_draws.records, "commit", lambda root: "abc123")
    assert drift_draws.main(["drift_draws", "--draws", "2", "--workers", "1", "--sim", str(tmp_path / "sim")]) == 0
    text = (tmp_path / "build/drift_draws.rst").read_text()
    assert not (tmp_path / "doc.rst").exists()
    assert "with the extracted core" in text and "commit abc123" in text
    assert "The largest own drift is -1.200 mV, in draw 1." in text
    assert "1 of 2 draws meet 1.5 mV." in text
    assert "1.800 (not met)" in text
    assert "Every run completed." in text


def test_failed_draw_is_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(drift_draws, "OUT", tmp_path / "build")
    monkeypatch.setattr(drift_draws, "RECORD", tmp_path / "doc.rst")
    monkeypatch.setattr(drift_draws.subprocess, "run", fake_signoff(2, broken=(2,)))
    monkeypatch.setattr(drift_draws.records, "commit", lambda root: "abc123")
    assert drift_draws.main(["drift_draws", "--draws", "2", "--sim", str(tmp_path / "sim")]) == 1
    text = (tmp_path / "build/drift_draws.rst").read_text()
    assert "- draw 2, drift: no value of drift_mismatch" in text
    assert "0 of 1 draws meet 1.5 mV." in text


def test_no_figures_writes_nothing(tmp_path, monkeypatch):
    def run(command, **_):
        return subprocess.CompletedProcess(command, 2, "", "SIGNOFF ERROR: broken\n")
    monkeypatch.setattr(drift_draws, "OUT", tmp_path / "build")
    monkeypatch.setattr(drift_draws.subprocess, "run", run)
    monkeypatch.setattr(drift_draws.records, "commit", lambda root: "abc123")
    assert drift_draws.main(["drift_draws", "--draws", "2", "--sim", str(tmp_path / "sim")]) == 1
    assert not (tmp_path / "build/drift_draws.rst").exists()
