import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power  # noqa: E402


def test_sum_known_answer():
    assert power.mean_power({"transistor_uw": 90.0}, {"logic_uw": 30.5}) == (90.0, 30.5, 120.5)


def test_parts_are_not_swapped(tmp_path, capsys):
    run, logic = tmp_path / "run.log", tmp_path / "logic.log"
    run.write_text("transistor_uw = 1.000000e+02\n")
    logic.write_text("leakage_uw = 0.1\nlogic_uw = 2.5e+01\n")
    assert power.main([str(run), str(logic)]) == 0
    printed = power.parse(capsys.readouterr().out)
    assert printed == {"logic_uw": pytest.approx(25.0), "mean_uw": pytest.approx(125.0)}


def test_missing_or_bad_parts_fail(tmp_path):
    with pytest.raises(power.BadInput):
        power.mean_power({"transistor_uw": 90.0}, {})
    with pytest.raises(power.BadInput):
        power.mean_power({"transistor_uw": -90.0}, {"logic_uw": 30.0})
    run = tmp_path / "run.log"
    run.write_text("transistor_uw = 100\n")
    assert power.main([str(run), str(tmp_path / "absent.log")]) == 1
    (tmp_path / "logic.log").write_text("logic_uw = nan-ish\n")
    assert power.main([str(run), str(tmp_path / "logic.log")]) == 1


# OPENSTA REPORT
CASES = os.path.join(os.path.dirname(__file__), "cases")


def report():
    with open(os.path.join(CASES, "sta_power.rpt")) as text:
        return text.read()


def test_sta_total_known_answer():
    assert power.sta_total_uw(report()) == pytest.approx(94.352)


def test_sta_total_not_the_sequential_row():
    text = report().replace("Total                8.4251e-05 1.0069e-05 3.2500e-08 9.4352e-05",
                            "Total                4.2125e-05 5.0345e-06 1.6250e-08 4.7176e-05")
    assert power.sta_total_uw(text) == pytest.approx(47.176)


def test_sta_garbled_reports_fail():
    with pytest.raises(power.BadInput):
        power.sta_total_uw("")
    with pytest.raises(power.BadInput):
        power.sta_total_uw(report().replace("9.4352e-05", "9.4352e-04"))
    without_total = "\n".join(line for line in report().splitlines() if not line.startswith("Total"))
    with pytest.raises(power.BadInput):
        power.sta_total_uw(without_total)
    with pytest.raises(power.BadInput):
        power.sta_total_uw(report() + report().splitlines()[-2] + "\n")


def test_sta_command_prints_one_figure(tmp_path, capsys):
    path = tmp_path / "sta.log"
    path.write_text(report())
    assert power.main(["sta", str(path)]) == 0
    assert power.parse(capsys.readouterr().out) == {"logic_uw": pytest.approx(94.352)}
    assert power.main(["sta", str(tmp_path / "absent.log")]) == 1
