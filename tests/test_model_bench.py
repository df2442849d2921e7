import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# STIMULUS
def test_replay_follows_the_deck_stimulus():
    given, strobes = model.stimulus()
    lines = model.replay_lines()
    assert lines[-1] == f"stop {model.stop_ns():.4f}"
    assert [line for line in lines if line.startswith("in ")] == [f"in {time:.4f} {volts:.6f}" for time, volts in given]
    # each strobe's level changes half-way through its 5 ns edge, in time order
    timed = [line.split() for line in lines if line.split()[0] in strobes]
    assert [float(time) for _, time, _ in timed] == sorted(float(time) for _, time, _ in timed)
    start, _, setting = model.EVENTS[0]
    readout = start + model.READOUT_NS[setting]
    assert ["rst", f"{readout + model.RST_START_NS + 2.5:.4f}", "1"] in timed
    assert ["rst", f"{readout + model.RST_START_NS + 62.5:.4f}", "0"] in timed
    assert ["pd", f"{model.PD_FALL_NS + 2.5:.4f}", "0"] in timed


def test_setting_changes_under_the_clamps():
    _, strobes = model.stimulus()
    rise = [time for time, level in model.half_swing(strobes["sel_long"]) if level][0]
    rst = model.half_swing(strobes["rst"])
    assert any(on < rise < off for (on, high), (off, _) in zip(rst, rst[1:]) if high)
    for start, _, setting in model.EVENTS:
        assert (setting == "long") == (start > rise)


# HELD PEAKS
def record(levels, flags=None, baseline=0.54, step_ns=0.2):
    """A hold record that sits at baseline and takes each event's level from its start to its readout."""
    table = {"time": [], "hold": [], "flag": []}
    flags = flags or [(1.0, 0.0)] * len(levels)
    stop = model.stop_ns()
    for index in range(int(stop / step_ns) + 1):
        time = index * step_ns
        hold, flag = baseline, 0.0
        for (start, _, setting), level, (flagged, early) in zip(model.EVENTS, levels, flags):
            readout = start + model.READOUT_NS[setting]
            if start - 30 <= time < start:
                flag = early
            if start + 100 <= time <= readout + 20:
                hold, flag = baseline + level, flagged
        table["time"].append(time * 1e-9)
        table["hold"].append(hold)
        table["flag"].append(flag)
    return table


def test_held_peaks_known_answer():
    levels = [0.2, 0.04, 0.12, 0.201, 0.06]
    found = model.held_peaks(record(levels))
    assert [held for _, _, held, _ in found] == pytest.approx(levels, abs=1e-12)
    assert all(flagged for *_, flagged in found)
    assert [setting for _, setting, _, _ in found] == [setting for *_, setting in model.EVENTS]


def test_agreement_known_answer_per_setting():
    transistors = model.held_peaks(record([0.2, 0.04, 0.12, 0.1, 0.06]))
    modelled = model.held_peaks(record([0.2, 0.041, 0.12, 0.1, 0.0605]))
    errors = model.agreement(transistors, modelled)
    # the long events count against the long setting's own 500 mV event
    assert errors == pytest.approx([0.0, 0.5, 0.0, 0.0, 0.5], abs=1e-9)


def test_agreement_worst_in_both_orders():
    base = [0.2, 0.04, 0.12, 0.2, 0.06]
    for first, second in ((0.0002, 0.0006), (0.0006, 0.0002)):
        transistors = model.held_peaks(record(base))
        modelled = model.held_peaks(record([0.2, 0.04 + first, 0.12 - second, 0.2, 0.06]))
        assert max(model.agreement(transistors, modelled)) == pytest.approx(0.3, abs=1e-9)


def test_agreement_counts_a_missed_or_early_flag_full():
    levels = [0.2, 0.04, 0.12, 0.2, 0.06]
    transistors = model.held_peaks(record(levels))
    missed = model.held_peaks(record(levels, flags=[(1.0, 0.0), (0.0, 0.0), (1.0, 0.0), (1.0, 0.0), (1.0, 0.0)]))
    early = model.held_peaks(record(levels, flags=[(1.0, 0.0), (1.0, 0.0), (1.0, 1.0), (1.0, 0.0), (1.0, 0.0)]))
    assert model.agreement(transistors, missed)[1] == model.MISSED
    assert model.agreement(transistors, early)[2] == model.MISSED
    # without a held full-scale event of its own setting, no event of that setting can be judged
    no_scale = model.held_peaks(record(levels, flags=[(0.0, 0.0)] + [(1.0, 0.0)] * 4))
    assert model.agreement(no_scale, transistors)[:3] == [model.MISSED] * 3


# LOGS AND NETLISTS
def test_trim_codes_from_the_logs(tmp_path):
    (tmp_path / "channel.log").write_text(open(os.path.join(CASES, "model_channel.log")).read())
    (tmp_path / "model.log").write_text("trim code 63\n")
    assert model.trim_codes(str(tmp_path)) == (63, 63)
    (tmp_path / "model.log").write_text("$finish called\n")
    with pytest.raises(model.BadInput, match="trim code"):
        model.trim_codes(str(tmp_path))


def test_logic_timing_from_the_channel_netlist(tmp_path):
    (tmp_path / "cells").mkdir()
    channel = open(os.path.join(os.path.dirname(__file__), "..", "cells", "channel.spice")).read()
    (tmp_path / "cells" / "channel.spice").write_text(channel)
    found = model.logic_models(str(tmp_path))
    assert found[0].startswith(".model to_logic adc_bridge") and found[1].startswith(".model from_logic dac_bridge")
    assert found[2] == f".param logic_delay={model.COSIM_DELAY}"
    (tmp_path / "cells" / "channel.spice").write_text(channel.replace('d_cosim simulation=', 'd_cosim delay=0.3n simulation='))
    assert model.logic_models(str(tmp_path))[2] == ".param logic_delay=0.3n"
    (tmp_path / "cells" / "channel.spice").write_text(channel.replace(".model from_logic", "* from_logic"))
    with pytest.raises(model.BadInput, match="from_logic"):
        model.logic_models(str(tmp_path))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(buf)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
    "tran simulation(s) aborted",
    "meas tran hold_v when v(hold)=0.6 failed!",
])
def test_spice_errors_are_seen(line):
    assert model.SPICE_ERROR.search(f"Circuit: deck\n{line}\nNote: done\n")


def test_spice_notes_pass():
    assert not model.SPICE_ERROR.search("Note: Starting dynamic gmin stepping\nsupply_v = 1.2\nOSDI(debug) WARNING: vmax\n")
