import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from ftmeas import montecarlo  # noqa: E402

FIT = {"offset": 0.0, "step_p": 1.6e-3, "step_n": 2.0e-3, "vlin": 1e-3, "feedback": 2e-3, "tau": 5e-8}


def test_positive_code_uses_the_p_step():
    assert montecarlo.trim_shift(5, FIT) == pytest.approx(8.0e-3)


def test_negative_code_uses_the_n_step():
    assert montecarlo.trim_shift(-5, FIT) == pytest.approx(-10.0e-3)


def test_residual_of_a_cancelled_offset():
    # +8 mV needs code -4 at 2.0 mV a step, -8 mV needs code +5 at 1.6 mV a step.
    values = montecarlo.residuals([8e-3, -8e-3, 8e-3], [-4, 5, 4], FIT)
    assert values == pytest.approx([0.0, 0.0, 14.4e-3])


@pytest.mark.parametrize("values", [[0.2, -1.8, 0.9], [-1.8, 0.9, 0.2]])
def test_summary_counts_and_largest_in_any_order(values):
    stats = montecarlo.summary(np.array(values))
    assert stats["largest"] == pytest.approx(1.8)
    assert stats["above_limit"] == 1
    assert stats["above_stretch"] == 2


def test_offset_distribution():
    mean, sigma = montecarlo.offset_distribution([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)


def test_offset_distribution_needs_numbers():
    with pytest.raises(montecarlo.RecordError):
        montecarlo.offset_distribution([1.0, float("nan"), 2.0])
    with pytest.raises(montecarlo.RecordError):
        montecarlo.offset_distribution([1.0])


def test_offsets_from_sample_logs(tmp_path):
    for sample, value in ((1, "-2.5"), (2, "4.0")):
        folder = tmp_path / "spec" / "offset" / f"typical_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"noise\noffset_mv = {value}\nhysteresis_steps = 1.0\n")
    assert sorted(montecarlo.offsets_from_logs(tmp_path)) == [-2.5, 4.0]


def test_sample_log_without_offset_fails(tmp_path):
    folder = tmp_path / "typical_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("hysteresis_steps = 1.0\n")
    with pytest.raises(montecarlo.RecordError):
        montecarlo.offsets_from_logs(tmp_path)


def test_codes_read_from_the_table(tmp_path):
    supply = 1.2
    rows = []
    # wake-up 0 ends at code -3 (11101), wake-up 1 at code +6 (00110)
    for time, bits in ((0.0, (0, 0, 0, 0, 0, 0)),
                       (montecarlo.READ, (1, 1, 0, 1, 1, 1)),
                       (montecarlo.PERIOD + montecarlo.READ, (1, 0, 1, 1, 0, 0))):
        row = []
        for bit in bits:
            row += [time, bit * supply]
        rows.append(row)
    table = tmp_path / "codes.txt"
    np.savetxt(table, rows)
    assert montecarlo.read_codes(table, 2, supply) == [-3, 6]


def test_unfinished_wake_up_fails(tmp_path):
    table = tmp_path / "codes.txt"
    np.savetxt(table, [[0.0, 0.0] * 6, [montecarlo.READ, 0.0] * 6])
    with pytest.raises(montecarlo.RecordError):
        montecarlo.read_codes(table, 1, 1.2)


def test_ideal_codes_use_the_array_of_their_sign():
    assert montecarlo.ideal_codes([-4.0e-3, 5.0e-3, 40e-3], FIT) == pytest.approx([2.5, -2.5, -15])


# COMPARISON WITH THE SWEEP
SWEEP_FIT = dict(FIT, offset=-2.4e-3, step_p=1.5e-3, step_n=1.5e-3)


def test_agreeing_point_has_no_cause():
    # -2.4 mV own offset and 1.5 mV injected leave -0.9 mV, cancelled by +0.6 code, so code 1.
    rows = montecarlo.compare_sweep([(1.5e-3, 1, 0.6, 0.6)], [1], SWEEP_FIT)
    assert rows[0]["cause"] is None
    assert rows[0]["unrounded"] == pytest.approx(0.6)
    assert rows[0]["model_residual_mv"] == pytest.approx(0.6)


def test_transistor_miss_is_named_as_the_cause():
    rows = montecarlo.compare_sweep([(1.5e-3, 2, 2.1, 2.1)], [1], SWEEP_FIT)
    assert "miss the residual limit" in rows[0]["cause"]


def test_rounding_boundary_and_centre_difference_are_given():
    # The transistors kept code 0 with their band centre at -0.9 mV: their code-0 centre is
    # -2.4 mV, as the fit's, so the centre difference is zero and the model sits 0.10 code
    # from its boundary at +0.6.
    rows = montecarlo.compare_sweep([(1.5e-3, 0, 0.9, -0.9)], [1], SWEEP_FIT)
    assert "+0.60" in rows[0]["cause"] and "0.10 code" in rows[0]["cause"]
    assert "+0.000 mV" in rows[0]["cause"]
    # a sign slip in the transistors' centre moves it by twice the centre
    rows = montecarlo.compare_sweep([(1.5e-3, 0, 0.9, 0.9)], [1], SWEEP_FIT)
    assert "-1.800 mV" in rows[0]["cause"]
