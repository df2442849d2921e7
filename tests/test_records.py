import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402

PARAMS = os.path.join(os.path.dirname(__file__), "..", "model", "typical_fit.params")


def ideal(**changes):
    """The plan's starting shaper (R1 227 kOhm, R2 28.4 kOhm, C1 = C2 = 2 pF) with unit gains."""
    params = records.read_params(PARAMS)
    params |= {"tau11_short_ns": 454.0, "tau22_short_ns": 56.8, "tau21_short_ns": 56.8,
               "gain_short": 1.0, "buffer_gain": 1.0}
    return params | changes


def test_buffered_peak_known_answer():
    # equation 1 gives 0.435 of the step at 100 ns peaking; the 5 ns edge costs a little
    assert records.buffered_peak(ideal(), "short", 0.5) == pytest.approx(0.5 * 0.4354, rel=2e-3)
    assert records.buffered_peak(ideal(gain_short=2.0), "short", 0.5) == pytest.approx(0.5 * 0.8708, rel=2e-3)


def test_buffered_peak_tells_swapped_time_constants():
    swapped = ideal(tau11_short_ns=56.8, tau22_short_ns=454.0)
    assert records.buffered_peak(swapped, "short", 0.5) < 0.2 * records.buffered_peak(ideal(), "short", 0.5)


def test_pileup_readouts():
    given, rst, cycles, lost = records.pileup_stimulus([0.0, 100.0, 250.0, 300.0, 700.0])
    assert [(cycle["start"], cycle["count"]) for cycle in cycles] == [(0.0, 2), (300.0, 1), (700.0, 1)]
    assert lost == 1
    # the piled-up readout stacks both steps before the input returns
    assert max(volts for time, volts in given if time < 300.0) == pytest.approx(records.bench.BASELINE_V + 0.6)
    assert len(rst) == 1 + 4 * len(cycles)


def test_parameters_must_be_whole(tmp_path):
    text = open(PARAMS).read()
    (tmp_path / "short.params").write_text(text.replace("noise_mv", "# noise_mv"))
    with pytest.raises(records.BadInput, match="noise_mv"):
        records.read_params(tmp_path / "short.params")
    (tmp_path / "garbled.params").write_text(text.replace("gain_long ", "gain_long 0.8 "))
    with pytest.raises(records.BadInput, match="gain_long"):
        records.read_params(tmp_path / "garbled.params")


def test_record_rewrites_its_own_section(tmp_path, monkeypatch):
    document = tmp_path / "records.rst"
    document.write_text("Records\n\n.. record phases\n\nNot run yet.\n\n.. end phases\n\n.. record trim\n\nold\n\n.. end trim\n")
    monkeypatch.setattr(records, "DOCUMENT", str(document))
    result = (("Step (mV)", "Worst error (%FS)"), [("100", "0.812"), ("300", "1.204")], ["300 mV: 1 events not flagged"], "")
    assert not records.record("phases", "make record-phases", PARAMS, result)
    text = document.read_text()
    assert "1.204" in text and "Failed: 300 mV: 1 events not flagged." in text and "Not run yet." not in text
    assert "\nold\n" in text
    with pytest.raises(records.BadInput, match="pileup"):
        records.record("pileup", "make record-pileup", PARAMS, result)
