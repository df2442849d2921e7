import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402

RAMPS = {0: (60e-9, 460e-9, 20e-3), 1: (1150e-9, 1450e-9, 3e-3), 2: (1480e-9, 1780e-9, 3e-3), 3: (1810e-9, 2110e-9, 3e-3)}


def log(flips, code5=600e-9, done=1100e-9):
    lines = [f"search_code5 = {code5:e}", f"search_done = {done:e}"]
    for ramp, (start, stop, span) in RAMPS.items():
        lines += [f"ramp{ramp}_start = {start:e}", f"ramp{ramp}_stop = {stop:e}", f"ramp{ramp}_span = {span:e}"]
    lines += [f"flip{ramp} = {time:e} targ= {time:e}" for ramp, time in flips.items()]
    return "\n".join(lines)


def flip_at(ramp, offset_mv):
    start, stop, span = RAMPS[ramp]
    return start + offset.LAG + (-offset_mv * 1e-3 + span) / (2 * span) * (stop - start)


def test_known_offsets():
    values = offset.parse(log({0: flip_at(0, 3.0), 1: flip_at(1, 0.2), 2: flip_at(2, -0.5), 3: flip_at(3, 0.1)}))
    assert offset.offset_mv(values, 0) == pytest.approx(3.0, abs=1e-6)
    assert offset.offset_mv(values, 1) == pytest.approx(0.2, abs=1e-6)
    magnitude, signed = offset.residual(values)
    assert magnitude == pytest.approx(0.5, abs=1e-6)
    assert signed == pytest.approx(-0.5, abs=1e-6)


def test_early_flip_means_positive_offset():
    start, stop, _ = RAMPS[1]
    values = offset.parse(log({0: flip_at(0, 0), 1: start + offset.LAG + 0.25 * (stop - start), 2: flip_at(2, 0), 3: flip_at(3, 0)}))
    assert offset.offset_mv(values, 1) == pytest.approx(1.5, abs=1e-6)


def test_worst_in_both_orders():
    for first, last in ((0.3, -0.6), (-0.6, 0.3)):
        values = offset.parse(log({0: flip_at(0, 0), 1: flip_at(1, first), 2: flip_at(2, 0.1), 3: flip_at(3, last)}))
        assert offset.residual(values) == (pytest.approx(0.6, abs=1e-6), pytest.approx(-0.6, abs=1e-6))


def test_search_clocks():
    values = offset.parse(log({}, code5=600e-9, done=1090e-9))
    assert offset.search_clocks(values) == 57


def test_missing_flip_fails():
    values = offset.parse(log({0: flip_at(0, 0), 1: flip_at(1, 0), 2: flip_at(2, 0)}))
    with pytest.raises(offset.BadInput):
        offset.residual(values)


def test_flip_outside_ramp_fails():
    values = offset.parse(log({0: flip_at(0, 0), 1: 1100e-9, 2: flip_at(2, 0), 3: flip_at(3, 0)}))
    with pytest.raises(offset.BadInput):
        offset.residual(values)


def test_search_that_never_started_fails():
    with pytest.raises(offset.BadInput):
        offset.search_clocks(offset.parse(log({}, code5=1200e-9, done=1100e-9)))


def test_command_line(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log({0: flip_at(0, -2.0), 1: flip_at(1, 0.2), 2: flip_at(2, 0.1), 3: flip_at(3, 0.3)}))
    assert offset.main([str(path)]) == 0
    printed = offset.parse(capsys.readouterr().out)
    assert printed["residual_mv"] == pytest.approx(0.3, abs=1e-4)
    assert printed["untrimmed_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert offset.main([str(tmp_path / "none.log")]) == 1
    path.write_text("flip1 = garbage\n")
    assert offset.main([str(path)]) == 1


def test_missing_residual_flip_leaves_the_other_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log({0: flip_at(0, -2.0), 1: flip_at(1, 0.2), 2: flip_at(2, 0.1)}, code5=600e-9, done=1090e-9))
    assert offset.main([str(path)]) == 0
    printed = offset.parse(capsys.readouterr().out)
    assert "residual_mv" not in printed
    assert printed["untrimmed_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert printed["cal_clocks"] == 57
