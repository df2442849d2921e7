import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


@pytest.fixture
def spec(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(CASES, copy)
    return copy


def by_step(rows):
    return {round(row["step_mv"]): row for row in rows}


def test_capture_error_sign_and_scale(spec):
    rows = by_step(plots.linearity(spec / "linearity" / "typical"))
    assert rows[100]["capture_pct"] == pytest.approx(2.0, abs=1e-9)
    assert rows[300]["capture_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert rows[500]["capture_pct"] == pytest.approx(0.0, abs=1e-9)


def test_phase_within_the_clock(spec):
    rows = by_step(plots.linearity(spec / "linearity" / "typical"))
    assert rows[500]["phase_ns"] == pytest.approx(0.0)
    assert rows[100]["phase_ns"] == pytest.approx(2.5)
    assert rows[300]["phase_ns"] == pytest.approx(7.5)


def test_inl_against_best_fit_line(spec):
    rows = by_step(plots.linearity(spec / "linearity" / "typical"))
    # held 0.200, 0.044 and 0.118 V at 0.5, 0.1 and 0.3 V; the line is 0.120667 + 0.39 (x - 0.3)
    assert rows[500]["inl_pct"] == pytest.approx(0.6667, abs=1e-3)
    assert rows[100]["inl_pct"] == pytest.approx(0.6667, abs=1e-3)
    assert rows[300]["inl_pct"] == pytest.approx(-1.3333, abs=1e-3)
    assert sum(row["inl_pct"] for row in rows.values()) == pytest.approx(0.0, abs=1e-9)


def test_trim_reads_residuals_and_counts_unread(spec):
    residuals, unread = plots.trim(spec / "trim")
    assert residuals["typical"] == [(1, pytest.approx(-0.4))]
    assert unread == {"typical": 1, "slow_cold": 1, "fast_hot": 2}


def test_trim_garbled_post_log_fails(spec):
    (spec / "trim" / "slow_cold_sample_2" / "post.log").write_text("cal_clocks = 56\n")
    with pytest.raises(plots.BadRun):
        plots.trim(spec / "trim")


def test_trim_missing_corner_fails(spec):
    for sample in (spec / "trim").glob("slow_cold_sample_*"):
        shutil.rmtree(sample)
    with pytest.raises(plots.BadRun):
        plots.trim(spec / "trim")


def test_missing_deck_fails(spec):
    os.remove(spec / "linearity" / "typical" / "run.sp")
    with pytest.raises(plots.BadRun):
        plots.linearity(spec / "linearity" / "typical")


def test_power_parts_and_missing_block(spec):
    parts, mean = plots.power(spec / "power" / "typical")
    assert dict(parts)["detector"] == pytest.approx(66)
    assert dict(parts)["logic"] == pytest.approx(61)
    assert mean == pytest.approx(144.3)
    (spec / "power" / "typical" / "run.log").write_text("bias_uw = 5\n")
    with pytest.raises(plots.BadRun):
        plots.power(spec / "power" / "typical")
