import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SYNTHETIC WAVEFORMS
def step_input(time_ns, start=50.0, edge=5.0, step=0.5):
    return 0.3 + step * min(max((time_ns - start) / edge, 0.0), 1.0)


def cr_rc(tau11, tau22, tau21, stop_ns, record_ns=0.1, step_ns=0.02):
    """cr and out of an ideal CR-RC on the step input, by integrating its two node equations."""

    def rates(time, cr, out):
        rising = (step_input(time + 1e-3) - step_input(time - 1e-3)) / 2e-3
        return rising - cr / tau11 - (cr - out) / tau21, (cr - out) / tau22

    cr, out, time, rows = 0.0, 0.0, 0.0, []
    per_record = round(record_ns / step_ns)
    for index in range(round(stop_ns / step_ns) + 1):
        if index % per_record == 0:
            rows.append((time, cr, out))
        k1 = rates(time, cr, out)
        k2 = rates(time + step_ns / 2, cr + k1[0] * step_ns / 2, out + k1[1] * step_ns / 2)
        k3 = rates(time + step_ns / 2, cr + k2[0] * step_ns / 2, out + k2[1] * step_ns / 2)
        k4 = rates(time + step_ns, cr + k3[0] * step_ns, out + k3[1] * step_ns)
        cr += step_ns / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        out += step_ns / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        time += step_ns
    return rows


def shaper_table(short, long, gain=(0.8, 0.85), buffer_gain=0.95, level=0.54, stop_ns=550.0):
    """Time constants (R1C1, R2C2, R2C1) of each setting; sh is the ideal out times the setting's gain."""
    table = {name: [] for name in ("time", *fit.SHAPER_COLUMNS)}
    runs = {"short": (cr_rc(*short, stop_ns), gain[0]), "long": (cr_rc(*long, stop_ns), gain[1])}
    for index, (time, _, _) in enumerate(runs["short"][0]):
        table["time"].append(time * 1e-9)
        table["input"].append(step_input(time))
        for setting, (rows, factor) in runs.items():
            _, cr, out = rows[index]
            table[f"cr_{setting}"].append(factor * cr)
            table[f"sh_{setting}"].append(factor * out)
            table[f"buf_{setting}"].append(level + buffer_gain * factor * out)
    return table


@pytest.fixture(scope="module")
def known_front_end():
    return fit.front_end(shaper_table((450.0, 55.0, 70.0), (900.0, 110.0, 140.0)))[0]


# SHAPER AND BUFFER
def test_cr_rc_equations_give_the_contract_response():
    # The integrator must agree with V (e^(s1 t) - e^(s2 t)) / (R2C2 (s1 - s2)) away from the edge.
    tau11, tau22, tau21 = 450.0, 55.0, 70.0
    rows = cr_rc(tau11, tau22, tau21, 300.0)
    b, c = 1 / tau11 + 1 / tau22 + 1 / tau21, 1 / (tau11 * tau22)
    s1, s2 = (-b + math.sqrt(b * b - 4 * c)) / 2, (-b - math.sqrt(b * b - 4 * c)) / 2
    time, _, out = rows[2500]
    age = time - 52.5
    assert out == pytest.approx(0.5 * (math.exp(s1 * age) - math.exp(s2 * age)) / (tau22 * (s1 - s2)), rel=2e-3)


def test_front_end_recovers_known_constants(known_front_end):
    expected = {"tau11_short_ns": 450.0, "tau22_short_ns": 55.0, "tau21_short_ns": 70.0, "gain_short": 0.8,
                "tau11_long_ns": 900.0, "tau22_long_ns": 110.0, "tau21_long_ns": 140.0, "gain_long": 0.85,
                "buffer_gain": 0.95, "buffer_level_v": 0.54}
    for name, value in expected.items():
        assert known_front_end[name] == pytest.approx(value, rel=0.01), name


def test_front_end_tells_r1c1_from_r2c2():
    # Swapping R1C1 and R2C2 keeps both poles, so only the cr node tells them apart.
    swapped = fit.front_end(shaper_table((55.0, 450.0, 70.0), (900.0, 110.0, 140.0)))[0]
    assert swapped["tau11_short_ns"] == pytest.approx(55.0, rel=0.02)
    assert swapped["tau22_short_ns"] == pytest.approx(450.0, rel=0.02)


def test_front_end_follows_a_doubled_gain():
    doubled = fit.front_end(shaper_table((450.0, 55.0, 70.0), (900.0, 110.0, 140.0), gain=(1.6, 0.85)))[0]
    assert doubled["gain_short"] == pytest.approx(1.6, rel=0.01)
    assert doubled["gain_long"] == pytest.approx(0.85, rel=0.01)


def test_front_end_needs_a_quiet_start_and_a_peak():
    table = shaper_table((450.0, 55.0, 70.0), (900.0, 110.0, 140.0), stop_ns=200.0)
    with pytest.raises(fit.BadInput, match="peak"):
        fit.front_end(table)


# SAMPLE AND HOLD
def hold_table(tau=1.5, step=3e-3, per_volt=-0.02, droop_per_us=-2e-3, level=0.54):
    """buf steps up by 0.1 V twice while tracking; each trk fall adds the held step, then the droop."""
    holds = ((300.0, 500.0), (700.0, 900.0), (1100.0, 1300.0))

    def buf_at(time):
        lift = 0.0
        for start in (520.0, 920.0):
            if time >= start:
                lift += 0.1 * (1 - math.exp(-(time - start) / 4.0))
        return level + lift

    table = {name: [] for name in ("time", *fit.HOLD_COLUMNS)}
    held, holding = level, False
    for index in range(26201):
        time = index * 0.05
        buf = buf_at(time)
        hold_start = next((fall for fall, rise in holds if fall <= time < rise), None)
        if hold_start is None:
            held = buf + (held - buf) * math.exp(-0.05 / tau)
        elif not holding:
            held += step + per_volt * (buf - level)
        else:
            held += droop_per_us * 0.05e-3
        holding = hold_start is not None
        table["time"].append(time * 1e-9)
        table["buf"].append(buf)
        table["hold"].append(held)
        table["trk"].append(1.2 if hold_start is None else 0.0)
    return table


def test_sample_hold_recovers_known_values():
    found = fit.sample_hold(hold_table(), 0.54)
    assert found["track_tau_ns"] == pytest.approx(1.5, rel=0.05)
    assert found["hold_step_v"] == pytest.approx(3e-3, abs=5e-5)
    assert found["hold_step_per_v"] == pytest.approx(-0.02, abs=2e-3)
    assert found["hold_droop_v_per_us"] == pytest.approx(-2e-3, rel=0.05)


def test_sample_hold_tells_a_doubled_tracking_constant():
    assert fit.sample_hold(hold_table(tau=3.0), 0.54)["track_tau_ns"] == pytest.approx(3.0, rel=0.05)


def test_sample_hold_needs_holds():
    table = hold_table()
    table["trk"] = [1.2] * len(table["trk"])
    with pytest.raises(fit.BadInput):
        fit.sample_hold(table, 0.54)


# DECISIONS
def decision_table(offset_mv, bias_mv, delay_ns, steps_mv, supply=1.2):
    """The model's comparison on a staircase: dec is high when ga - gb + offset + bias (plus with A new,
    minus with B new) is above zero, delay_ns after phi2 rises. Clock k samples A when k is even, and the
    level of clock k + 1 is set 6.5 ns into clock k."""
    levels = [0.5]
    for step in steps_mv:
        levels.append(levels[-1] + step * 1e-3)
    held, outcomes = {}, []
    for clock, level in enumerate(levels):
        held[clock % 2 == 0] = level
        towards_a = 1e3 * (held.get(True, level) - held.get(False, level)) + offset_mv + (bias_mv if clock % 2 == 0 else -bias_mv)
        outcomes.append(supply if towards_a > 0 else 0.0)
    table = {name: [] for name in ("time", *fit.DECISION_COLUMNS)}
    for index in range(len(levels) * 200):
        time = index * 0.05
        clock, into = divmod(index, 200)
        into *= 0.05
        following = min(clock + 1, len(levels) - 1)
        table["time"].append(time * 1e-9)
        table["level"].append(levels[following] if into >= 6.5 else levels[clock])
        table["phi2"].append(supply if 5.55 <= into < 9.55 else 0.0)
        table["toggle"].append(supply if (clock % 2 == 0) == (into < 9.55) else 0.0)
        table["decision"].append(outcomes[clock] if into >= 5.55 + delay_ns else outcomes[clock - 1] if clock else 0.0)
    return table


# steps falling from 2 mV to -2 mV, so that the level rises to a peak and falls, as in the deck
SWEEP = [2.0 - 4.0 * k / 99 for k in range(100)]


def test_decisions_recover_offset_bias_and_delay():
    table = decision_table(offset_mv=-0.6, bias_mv=0.25, delay_ns=1.9, steps_mv=SWEEP)
    found = fit.comparator(*fit.decisions(table, 0.0, len(SWEEP) * 10e-9))
    assert found["offset_mv"] == pytest.approx(-0.6, abs=0.06)
    assert found["parity_bias_mv"] == pytest.approx(0.25, abs=0.06)
    assert found["decision_delay_ns"] == pytest.approx(1.9, abs=0.06)


def test_decisions_keep_the_signs_apart():
    table = decision_table(offset_mv=0.6, bias_mv=-0.25, delay_ns=1.9, steps_mv=SWEEP)
    found = fit.comparator(*fit.decisions(table, 0.0, len(SWEEP) * 10e-9))
    assert found["offset_mv"] == pytest.approx(0.6, abs=0.06)
    assert found["parity_bias_mv"] == pytest.approx(-0.25, abs=0.06)


def test_threshold_in_both_orders():
    readings = [(-0.3, False), (-0.1, False), (0.1, True), (0.3, True)]
    assert fit.threshold(readings) == pytest.approx(0.0)
    assert fit.threshold(list(reversed(readings))) == pytest.approx(0.0)
    # one reading out of order moves the threshold by one step
    assert fit.threshold([(-0.3, False), (-0.1, True), (0.1, False), (0.3, True)]) == pytest.approx(0.0)


def test_threshold_outside_the_staircase_fails():
    with pytest.raises(fit.BadInput, match="below"):
        fit.threshold([(-0.1, True), (0.1, True)])
    with pytest.raises(fit.BadInput, match="above"):
        fit.threshold([(-0.1, False), (0.1, False)])


# CURRENTS
def dac_values(**changes):
    values = {"zero_code0": -30e-3, "zero_code127": 30e-3, "zero_code64": 0.24e-3, "zero_centre": 0.36e-3,
              "zero_arm_a": -2.0e-3, "zero_arm_b": 2.6e-3, "noise_diff_v": 0.28e-3}
    return values | changes


def test_currents_known_answers():
    found = fit.currents(dac_values())
    assert found["dac_lsb_mv"] == pytest.approx(60 / 127)
    assert found["centre_mv"] == pytest.approx(0.12)
    assert found["arming_mv"] == pytest.approx(2.3)
    assert found["noise_mv"] == pytest.approx(0.28)


def test_currents_with_the_sides_swapped_fail():
    with pytest.raises(fit.BadInput, match="DAC step"):
        fit.currents(dac_values(zero_code0=30e-3, zero_code127=-30e-3))


# GARBLED AND MISSING INPUTS
def test_printed_values_from_a_log():
    with open(os.path.join(CASES, "model_dac.log")) as log:
        found = fit.printed(log.read(), fit.DAC_NAMES)
    assert found["zero_code127"] == pytest.approx(3.002599e-02)
    assert found["noise_diff_v"] == pytest.approx(2.6687852356e-04)


def test_a_missing_or_repeated_value_fails():
    with open(os.path.join(CASES, "model_dac.log")) as log:
        text = log.read()
    with pytest.raises(fit.BadInput, match="zero_arm_b"):
        fit.printed(text.replace("zero_arm_b", "zero_arm_c"), fit.DAC_NAMES)
    with pytest.raises(fit.BadInput, match="2 times"):
        fit.printed(text + "\nzero_centre = 1e-3\n", fit.DAC_NAMES)


def test_a_garbled_table_fails():
    with open(os.path.join(CASES, "model_hold_garbled.txt")) as file:
        text = file.read()
    with pytest.raises(fit.BadInput, match="not numeric"):
        fit.read_table(text, fit.HOLD_COLUMNS)
    with pytest.raises(fit.BadInput, match="columns"):
        fit.read_table(text, fit.SHAPER_COLUMNS)
    with pytest.raises(fit.BadInput, match="fields"):
        fit.read_table("time buf hold trk\n0 1 2\n", fit.HOLD_COLUMNS)


def test_a_missing_run_fails(tmp_path, capsys):
    assert fit.main([str(tmp_path), str(tmp_path / "out.params"), "title"]) == 1
    assert "shaper.txt" in capsys.readouterr().err
    assert not (tmp_path / "out.params").exists()


def test_parameter_file_needs_every_name(tmp_path):
    found = {name: 1.0 for name in fit.ORDER}
    fit.write(tmp_path / "good.params", found, "test")
    lines = (tmp_path / "good.params").read_text().splitlines()
    assert lines[0].startswith("#") and len(lines) == len(fit.ORDER) + 1
    del found["noise_mv"]
    with pytest.raises(fit.BadInput, match="noise_mv"):
        fit.write(tmp_path / "bad.params", found, "test")
