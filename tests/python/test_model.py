import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from ftmeas import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def synthetic(offset, step_p, step_n, band, gain, tau):
    vlin = band / model.band_width(gain)
    trips = {}
    for code, centre in ((0, offset), (15, offset + 15 * step_p), (-15, offset - 15 * step_n)):
        trips[code] = (centre + band / 2, centre - band / 2)
    delays = {}
    for overdrive in (10e-3, band):
        delays[overdrive] = tau * model.switching_time(gain, overdrive / vlin)
    return trips, delays


def lines_of(trips, delays):
    lines = [f"trip code={code} up={up:.9e} down={down:.9e}" for code, (up, down) in trips.items()]
    lines += [f"delay overdrive={o:.9e} rise={t:.9e} fall={0.9 * t:.9e}" for o, t in delays.items()]
    return lines


# MODEL EQUATIONS
def test_band_width_at_gain_three():
    fold = math.acosh(math.sqrt(3))
    assert model.band_width(3.0) == pytest.approx(2 * (3 * math.tanh(fold) - fold))
    assert model.band_width(3.0) == pytest.approx(2.6065, abs=1e-4)


def test_no_band_without_positive_feedback():
    with pytest.raises(model.FitError):
        model.band_width(1.0)


def test_switching_time_at_large_overdrive_is_ln2():
    # The state runs from -1 towards +1 with unit lag, so it reaches 0 after ln 2.
    assert model.switching_time(3.0, 200.0) == pytest.approx(math.log(2), rel=1e-3)


def test_switching_time_grows_at_small_overdrive():
    assert model.switching_time(2.0, 0.2) > 1.5 * model.switching_time(2.0, 5.0)


# FIT
def test_fit_recovers_known_parameters():
    trips, delays = synthetic(1.2e-3, 1.6e-3, 1.8e-3, 1.7e-3, 1.8, 15e-9)
    fitted = model.fit(*model.parse_blocks(lines_of(trips, delays)))
    # parse_blocks keeps the slower edge, which is the rise here
    assert fitted["offset"] == pytest.approx(1.2e-3, rel=1e-6)
    assert fitted["step_p"] == pytest.approx(1.6e-3, rel=1e-6)
    assert fitted["step_n"] == pytest.approx(1.8e-3, rel=1e-6)
    assert fitted["feedback"] / fitted["vlin"] == pytest.approx(1.8, rel=1e-3)
    assert fitted["tau"] == pytest.approx(15e-9, rel=1e-3)
    assert not fitted["gain_clipped"]


@pytest.mark.parametrize("step_p, step_n", [(1.5e-3, 1.9e-3), (1.9e-3, 1.5e-3)])
def test_range_takes_the_smaller_array(step_p, step_n):
    trips, delays = synthetic(-0.5e-3, step_p, step_n, 1.7e-3, 2.2, 20e-9)
    figures = model.figures(model.fit(trips, delays))
    assert figures["range_mv"] == pytest.approx(22.5, rel=1e-6)
    assert figures["step_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["hysteresis_steps"] == pytest.approx(1.7 / 1.7, rel=1e-3)


def test_hysteresis_in_steps():
    trips, delays = synthetic(0.0, 1.6e-3, 1.6e-3, 0.8e-3, 2.5, 20e-9)
    assert model.figures(model.fit(trips, delays))["hysteresis_steps"] == pytest.approx(0.5, rel=1e-3)


def test_trim_that_moves_the_wrong_way_fails():
    trips, delays = synthetic(0.0, 1.6e-3, 1.6e-3, 1.7e-3, 2.0, 20e-9)
    trips[15], trips[-15] = trips[-15], trips[15]
    with pytest.raises(model.FitError):
        model.fit(trips, delays)


def test_swapped_trip_edges_fail():
    trips, delays = synthetic(0.0, 1.6e-3, 1.6e-3, 1.7e-3, 2.0, 20e-9)
    up, down = trips[0]
    trips[0] = (down, up)
    with pytest.raises(model.FitError):
        model.fit(trips, delays)


def test_missing_code_fails():
    trips, delays = synthetic(0.0, 1.6e-3, 1.6e-3, 1.7e-3, 2.0, 20e-9)
    del trips[-15]
    with pytest.raises(model.FitError):
        model.fit(trips, delays)


def test_missing_delay_fails():
    trips, delays = synthetic(0.0, 1.6e-3, 1.6e-3, 1.7e-3, 2.0, 20e-9)
    del delays[10e-3]
    with pytest.raises(model.FitError):
        model.fit(trips, delays)


# PARSING
def test_garbled_trip_fails():
    with pytest.raises(model.FitError):
        model.parse_blocks(["trip code=0 up=1.2e-3 down=oops"])


def test_unsettled_delay_fails():
    with pytest.raises(model.FitError):
        model.parse_blocks(["delay overdrive=1.7e-3 unsettled"])


def test_slower_edge_is_kept_in_both_orders():
    _, first = model.parse_blocks(["delay overdrive=0.01 rise=4e-8 fall=6e-8"])
    _, second = model.parse_blocks(["delay overdrive=0.01 rise=6e-8 fall=4e-8"])
    assert first[0.01] == second[0.01] == 6e-8


def test_calibration_codes():
    codes = model.parse_calibrations([
        "calibration wake=1 offset=0.008 done=1 code=-5",
        "calibration wake=2 offset=-0.008 done=1 code=4",
    ])
    assert codes == {8: -5, -8: 4}


def test_calibration_not_done_fails():
    with pytest.raises(model.FitError):
        model.parse_calibrations(["calibration wake=1 offset=0.008 done=0 code=-5"])


def test_no_calibration_fails():
    with pytest.raises(model.FitError):
        model.parse_calibrations(["ngspice-45 done"])


@pytest.mark.parametrize("model_codes", [{8: -5, -8: 4}, {8: -4, -8: 6}])
def test_code_error_picks_the_worst(model_codes):
    transistor = {8: -5, -8: 6}
    expected = max(abs(model_codes[o] - transistor[o]) for o in (8, -8))
    assert model.code_error(model_codes, transistor) == expected
    assert expected in (1, 2)


def test_code_error_with_no_common_offset_fails():
    with pytest.raises(model.FitError):
        model.code_error({8: -5}, {-8: 4})


def test_failed_measure_voids_the_run():
    with pytest.raises(model.FitError):
        model.check_log("range.sp", ["trip code=0 up=1e-3 down=-1e-3",
                                      " meas tran up find vd when v(out)=0.6 rise=1 failed!"])


def test_solver_stop_voids_the_run():
    with pytest.raises(model.FitError):
        model.check_log("range.sp", ["doAnalyses: TRAN:  Timestep too small; trouble with node ibias"])


def test_clean_log_passes():
    model.check_log("range.sp", ["trip code=0 up=1e-3 down=-1e-3", "ngspice-45 done"])


# VERILOG-A AGAINST ITS EQUATIONS
def test_compiled_model_trips_where_the_equations_say(tmp_path):
    osdi = tmp_path / "ft_comparator.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ft_comparator.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    gain, vlin = 2.0, 0.8e-3
    band = model.band_width(gain) * vlin
    deck = tmp_path / "ramp.sp"
    deck.write_text(f"""model ramp
Vdd vdd 0 1.2
Vinn inn 0 0.2
Vinp inp 0 PWL(0 0.17 100u 0.23 200u 0.17)
Vhigh high 0 1.2
Vlow low 0 0
N1 inp inn high low low high low high low low out vdd 0 card
.model card ft_comparator offset=1e-3 step_p=1.5e-3 step_n=1.9e-3 vlin={vlin} feedback={gain * vlin} tau=1n
Cload out 0 20f
.control
pre_osdi {osdi}
tran 20n 200u
let vd = v(inp) - v(inn)
meas tran up find vd when v(out)=0.6 rise=1
meas tran down find vd when v(out)=0.6 fall=1
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(r"^(up|down)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    assert set(found) == {"up", "down"}, result.stdout[-2000:]
    up, down = float(found["up"]), float(found["down"])
    # p code 1 + 8 = 9 and n code 2 give 1 + 13.5 - 3.8 mV
    assert 0.5 * (up + down) == pytest.approx(10.7e-3, abs=0.02e-3)
    assert up - down == pytest.approx(band, rel=0.03)
