import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402

SUPPLY = 1.2
GRID = 0.2e-9
RAMPS = {0: (390e-9, 530e-9, 30e-3), 1: (1150e-9, 1450e-9, 2.5e-3), 2: (1480e-9, 1780e-9, 2.5e-3), 3: (1810e-9, 2110e-9, 2.5e-3)}

# A ramp's A-side samples lie 20 ns apart, so a threshold is read to half that step of the ramp.
STEP = {ramp: 2 * span * 20e-9 / (stop - start) for ramp, (start, stop, span) in RAMPS.items()}


def log(code5=600e-9, done=1100e-9):
    lines = [f"supply_v = {SUPPLY}", f"search_code5 = {code5:e}", f"search_done = {done:e}"]
    for ramp, (start, stop, _) in RAMPS.items():
        lines += [f"ramp{ramp}_start = {start:e}", f"ramp{ramp}_stop = {stop:e}"]
    return "\n".join(lines)


def difference(time):
    for start, stop, span in RAMPS.values():
        if start <= time <= stop:
            return -span + 2 * span * (time - start) / (stop - start)
    return 0.0


def table(offsets_mv):
    """offsets_mv[ramp] = (A new, B new); the toggle is high in odd clocks, when A samples."""
    rows = ["time decision toggle difference"]
    steps = round(2200e-9 / GRID)
    for index in range(steps + 1):
        time = index * GRID
        clock = int(time // offset.CLOCK)
        a_new = clock % 2 == 1
        sampled = clock * offset.CLOCK + offset.SAMPLE - (0 if a_new else offset.CLOCK)
        ramp = next((number for number, (start, stop, _) in RAMPS.items() if start <= sampled <= stop), None)
        shift = offsets_mv.get(ramp, (0.0, 0.0))[0 if a_new else 1] * 1e-3 if ramp is not None else 0.0
        decision = SUPPLY if difference(sampled) + shift > 0 else 0.0
        rows.append(f"{time:.6e} {decision:g} {SUPPLY if a_new else 0.0:g} {difference(time):.9e}")
    return "\n".join(rows)


def run(offsets_mv):
    return offset.figures(offset.parse(log()), offset.read_table(table(offsets_mv)))


def figures(offsets_mv):
    lines, failures = run(offsets_mv)
    assert not failures
    return offset.parse("\n".join(lines))


def test_known_offsets_on_each_parity():
    values = figures({0: (3.0, 2.0), 1: (0.6, -0.2), 2: (0.3, 0.1), 3: (-0.1, 0.5)})
    assert values["offset0_mv"] == pytest.approx(2.5, abs=STEP[0] * 1e3 / 2 + 1e-6)
    assert values["offset1_a_mv"] == pytest.approx(0.6, abs=STEP[1] * 1e3 / 2 + 1e-6)
    assert values["offset1_b_mv"] == pytest.approx(-0.2, abs=STEP[1] * 1e3 / 2 + 1e-6)
    assert values["bias1_mv"] == pytest.approx(0.4, abs=STEP[1] * 1e3 / 2 + 1e-6)
    assert values["untrimmed_mv"] == pytest.approx(2.5, abs=STEP[0] * 1e3 / 2 + 1e-6)


def test_untrimmed_offset_over_the_trim_range_in_both_signs():
    for mean in (-14.0, 4.0, 14.0):
        values = figures({0: (mean + 0.4, mean - 0.4), 1: (0.4, -0.4), 2: (0.0, 0.0), 3: (0.0, 0.0)})
        assert values["untrimmed_mv"] == pytest.approx(mean, abs=STEP[0] * 1e3 / 2 + 1e-6)


def test_residual_is_the_worst_parity_in_both_orders():
    for first, last in ((0.5, -0.9), (-0.9, 0.5)):
        values = figures({0: (0, 0), 1: (first, 0.1), 2: (0.1, 0.1), 3: (0.1, last)})
        assert values["residual_mv"] == pytest.approx(0.9, abs=STEP[1] * 1e3 / 2 + 1e-6)
        assert values["residual_signed_mv"] == pytest.approx(-0.9, abs=STEP[1] * 1e3 / 2 + 1e-6)


def test_search_clocks():
    assert offset.search_clocks(offset.parse(log(code5=600e-9, done=1090e-9))) == 57


def test_offset_beyond_the_ramp_gives_no_residual():
    lines, failures = run({0: (0, 0), 1: (0.1, 0.1), 2: (2.5, 0.1), 3: (0.1, 0.1)})
    values = offset.parse("\n".join(lines))
    assert "residual_mv" not in values
    assert "offset1_mv" in values
    assert any("ramp 2" in failure for failure in failures)


def test_garbled_table_fails():
    with pytest.raises(offset.BadInput):
        offset.read_table("time decision toggle difference\n1e-9 0 0\n")
    with pytest.raises(offset.BadInput):
        offset.read_table("time decision difference\n1e-9 0 0\n")
    with pytest.raises(offset.BadInput):
        offset.read_table("time decision toggle difference\n1e-9 0 0 x\n")


def test_missing_supply_fails():
    text = log().replace(f"supply_v = {SUPPLY}", "")
    with pytest.raises(offset.BadInput):
        offset.ramp_offsets(offset.parse(text), offset.read_table(table({})), 1)


def test_missing_files_fail(tmp_path):
    assert offset.main([str(tmp_path / "run.log"), str(tmp_path / "decisions.txt")]) == 1
