import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ftmeas import flow  # noqa: E402

SLOW_LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIBERTY = "sg13g2_stdcell_fast_1p32V_m40C.lib"


def power_table(leakage):
    return [
        "Group                  Internal  Switching    Leakage      Total",
        "                          Power      Power      Power      Power (Watts)",
        "----------------------------------------------------------------",
        f"Sequential           2.6700e-06 2.9100e-07 {leakage / 2:.4e} 3.0200e-06  38.5%",
        "----------------------------------------------------------------",
        f"Total                5.1412e-06 2.4611e-06 {leakage:.4e} 7.8483e-06 100.0%",
        "                          65.5%      31.4%       3.1%",
    ]


def report(slow=(9.2, 0.35, 3.4e-7), fast=(9.7, 0.11, 2.5e-7), warnings=(), violated=(),
           antenna="0"):
    lines = ["check_setup", *warnings, "check_setup end"]
    for name, liberty, (setup, hold, leakage) in (("slow", SLOW_LIBERTY, slow),
                                                 ("fast", FAST_LIBERTY, fast)):
        lines += [f"corner {name} liberty {liberty}",
                  f"setup_slack {name} {setup:.4f}",
                  f"hold_slack {name} {hold:.4f}",
                  *power_table(leakage)]
    lines += ["electrical checks", "max slew", "",
              "Pin                                    Limit    Slew   Slack",
              *violated, "electrical checks end",
              "[INFO ANT-0002] Found 0 net violations.", f"antenna_violations {antenna}"]
    return lines


def run(lines, drc=()):
    return flow.figures(*flow.parse_report(lines), flow.routing_violations(list(drc)))


def test_known_answer():
    result, liberty = run(report())
    assert result["setup_slack_ns"] == pytest.approx(9.2)
    assert result["hold_slack_ns"] == pytest.approx(0.11)
    assert result["leakage_nw"] == pytest.approx(250.0)
    assert result["leakage_slow_nw"] == pytest.approx(340.0)
    assert result["violations"] == 0
    assert liberty == FAST_LIBERTY


def test_worst_corner_in_both_orders():
    result, _ = run(report(slow=(9.2, 0.11, 3e-7), fast=(9.7, 0.35, 2e-7)))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (pytest.approx(9.2), pytest.approx(0.11))
    result, _ = run(report(slow=(9.7, 0.35, 3e-7), fast=(9.2, 0.11, 2e-7)))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (pytest.approx(9.2), pytest.approx(0.11))


def test_negative_slack_kept_with_its_sign():
    result, _ = run(report(fast=(9.7, -0.05, 2e-7)))
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_add_up():
    drc = ["violation type: Short", "\tsrcs: net1 net2", "violation type: EOL spacing"]
    violated = ["calib/_12_/X                            1.50    1.62   -0.12 (VIOLATED)"]
    result, _ = run(report(violated=violated, antenna="3"), drc)
    assert result["routing_violations"] == 2
    assert result["antenna_violations"] == 3
    assert result["electrical_violations"] == 1
    assert result["violations"] == 6


def test_check_setup_warning_fails():
    with pytest.raises(flow.FlowError, match="check_setup"):
        run(report(warnings=["Warning: There is 1 unconstrained endpoint."]))


def test_missing_corner_fails():
    lines = [line for line in report() if "fast" not in line]
    with pytest.raises(flow.FlowError):
        run(lines)


def test_garbled_slack_fails():
    lines = [line.replace("hold_slack fast 0.1100", "hold_slack fast 0.1l00") for line in report()]
    with pytest.raises(flow.FlowError, match="not a number"):
        run(lines)


def test_missing_antenna_line_fails():
    lines = [line for line in report() if not line.startswith("antenna_violations")]
    with pytest.raises(flow.FlowError, match="antenna"):
        run(lines)


def test_cut_report_fails():
    lines = report()
    with pytest.raises(flow.FlowError):
        run(lines[:lines.index("electrical checks") + 2])


def test_tool_error_fails():
    with pytest.raises(flow.FlowError):
        run(report() + ["Error: report.tcl, 31 invalid command name"])


def test_missing_files_fail(tmp_path):
    report_file = tmp_path / "report.log"
    report_file.write_text("\n".join(report()))
    assert flow.main(["flow.py", str(report_file), str(tmp_path / "5_route_drc.rpt")]) == 1
    assert flow.main(["flow.py", str(tmp_path / "none.log"), str(report_file)]) == 1
