import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def event(number, step, group, held, peak, flag=1.2, flagpre=0.0, holdbase=0.5, bufbase=0.5):
    return {f"ev{number}_step": step, f"ev{number}_group": group, f"ev{number}_bufbase": bufbase,
            f"ev{number}_bufpk": bufbase + peak, f"ev{number}_holdbase": holdbase, f"ev{number}_hold": holdbase + held,
            f"ev{number}_flag": flag, f"ev{number}_flagpre": flagpre}


def log(*parts, supply=1.2):
    values = {"supply_v": supply}
    for part in parts:
        values |= part
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items())


# KNOWN ANSWERS
def test_capture_known_answer():
    text = log(event(1, 0.5, 1, 0.200, 0.200), event(2, 0.1, 1, 0.039, 0.040))
    worst, number = events.capture(events.parse(text))
    assert worst == pytest.approx(0.5, rel=1e-6)
    assert number == 2


def test_capture_uses_its_own_group_full_scale():
    text = log(event(1, 0.5, 1, 0.200, 0.200), event(2, 0.5, 2, 0.100, 0.100), event(3, 0.1, 2, 0.019, 0.020))
    assert events.capture(events.parse(text))[0] == pytest.approx(1.0, rel=1e-6)


def test_capture_swapped_peak_edges_show():
    good = event(2, 0.1, 1, 0.040, 0.040)
    swapped = dict(good, ev2_bufpk=good["ev2_bufbase"], ev2_bufbase=good["ev2_bufpk"])
    worst, _ = events.capture(events.parse(log(event(1, 0.5, 1, 0.2, 0.2), swapped)))
    assert worst == pytest.approx(20.0, rel=1e-6)


def test_later_baselines_are_not_used():
    # The second event's own baseline window sits 3 mV high; its held level counts from the first event's.
    text = log(event(1, 0.5, 1, 0.200, 0.200), event(2, 0.3, 1, 0.117, 0.117, holdbase=0.503, bufbase=0.503))
    worst, number = events.capture(events.parse(text))
    assert worst == pytest.approx(0.0, abs=1e-9)
    parts = [event(1, 0.3, 1, 0.121, 0.121), event(2, 0.5, 1, 0.2, 0.2)]
    parts += [event(3 + index, 0.3, 1, 0.117, 0.117, holdbase=0.503, bufbase=0.503) for index in range(3)]
    assert events.pileup(events.parse(log(*parts))) == pytest.approx(0.5, rel=1e-6)


def test_capture_worst_in_both_orders():
    small, large = (0.1, 0.0994), (0.3, 0.2986)
    for first, second in ((small, large), (large, small)):
        text = log(event(1, 0.5, 1, 0.2, 0.2), event(2, first[0], 1, first[1], first[0]), event(3, second[0], 1, second[1], second[0]))
        worst, number = events.capture(events.parse(text))
        assert worst == pytest.approx(0.7, rel=1e-6)
        assert number == (3 if second is large else 2)


def test_missed_and_false_flags_count_full():
    missed = log(event(1, 0.5, 1, 0.2, 0.2), event(2, 0.1, 1, 0.04, 0.04, flag=0.1))
    early = log(event(1, 0.5, 1, 0.2, 0.2), event(2, 0.1, 1, 0.04, 0.04, flagpre=1.1))
    assert events.capture(events.parse(missed)) == (100.0, 2)
    assert events.capture(events.parse(early)) == (100.0, 2)
    during_trim = log(event(1, 0.5, 1, 0.2, 0.2)) + "\npre_flag = 1.1"
    assert events.capture(events.parse(during_trim))[0] == 100.0


def test_flag_threshold_follows_supply():
    text = log(event(1, 0.5, 1, 0.2, 0.2, flag=0.7), supply=1.32)
    assert events.capture(events.parse(text))[0] == pytest.approx(0.0, abs=1e-9)
    text = log(event(1, 0.5, 1, 0.2, 0.2, flag=0.7), supply=1.6)
    assert events.capture(events.parse(text))[0] == 100.0


def test_inl_known_answer():
    held = {0.1: 0.040, 0.2: 0.080, 0.3: 0.120, 0.4: 0.160, 0.5: 0.200}
    bowed = {**held, 0.3: 0.122}
    parts = [event(number, step, 1, level, level) for number, (step, level) in enumerate(bowed.items(), 1)]
    result = events.inl(events.parse(log(*parts)))
    # Least squares through a 2 mV bump at the middle point leaves 1.6 mV there.
    assert result == pytest.approx(0.8, rel=1e-3)
    straight = [event(number, step, 1, level, level) for number, (step, level) in enumerate(held.items(), 1)]
    assert events.inl(events.parse(log(*straight))) == pytest.approx(0.0, abs=1e-9)


def test_inl_sign_of_bow_does_not_matter():
    held = {0.1: 0.040, 0.2: 0.080, 0.3: 0.118, 0.4: 0.160, 0.5: 0.200}
    parts = [event(number, step, 1, level, level) for number, (step, level) in enumerate(held.items(), 1)]
    assert events.inl(events.parse(log(*parts))) == pytest.approx(0.8, rel=1e-3)


def test_change_known_answer_both_orders():
    for short, long in ((0.120, 0.1218), (0.1218, 0.120)):
        text = log(event(1, 0.3, 1, short, short), event(2, 0.3, 2, long, long), event(3, 0.3, 3, short, short))
        result, early = events.change(events.parse(text))
        assert result == pytest.approx(abs(long - short) / short * 100, rel=1e-6)
        assert early == pytest.approx(0.0, abs=1e-9)


def test_pileup_known_answer_and_order():
    for train in ((0.119, 0.121, 0.1205), (0.1205, 0.121, 0.119)):
        parts = [event(1, 0.5, 1, 0.2, 0.2), event(2, 0.3, 1, 0.120, 0.12)]
        parts += [event(3 + index, 0.3, 1, level, level) for index, level in enumerate(train)]
        assert events.pileup(events.parse(log(*parts))) == pytest.approx(0.5, rel=1e-6)


# BAD INPUT
def test_missing_field_fails():
    text = log(event(1, 0.5, 1, 0.2, 0.2)).replace("ev1_hold =", "ev1_hlod =")
    with pytest.raises(events.BadInput):
        events.capture(events.parse(text))


def test_garbled_value_fails():
    text = log(event(1, 0.5, 1, 0.2, 0.2)).replace("ev1_flag = 1.200000000e+00", "ev1_flag = failed")
    with pytest.raises(events.BadInput):
        events.capture(events.parse(text))


def test_no_full_scale_event_fails():
    with pytest.raises(events.BadInput):
        events.capture(events.parse(log(event(1, 0.3, 1, 0.12, 0.12))))


def test_missing_supply_fails():
    with pytest.raises(events.BadInput):
        events.capture(events.parse(log(event(1, 0.5, 1, 0.2, 0.2)).replace("supply_v", "supply")))


def test_command_line_fails_on_missing_log(tmp_path, capsys):
    assert events.main(["capture", str(tmp_path / "none.log")]) == 1
    assert events.main(["nothing"]) == 2


def test_command_line_reads_ngspice_log(capsys):
    assert events.main(["capture", os.path.join(CASES, "events_capture.log")]) == 0
    printed = events.parse(capsys.readouterr().out)
    assert printed["capture_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert printed["worst_event"] == 2
