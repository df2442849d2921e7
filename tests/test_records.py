import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import records  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "records")


def text(name):
    with open(os.path.join(CASES, f"{name}.log")) as handle:
        return handle.read()


def run(name, log=None):
    return getattr(records, name)(records.parse(text(name) if log is None else log))


def swap_lines(log, first, second):
    lines = log.splitlines()
    a, b = lines.index(first), lines.index(second)
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines)


# LINEARITY
def test_inl_known_answer():
    short = run("linearity")["settings"]["short"]
    assert short["full_scale_mv"] == pytest.approx(200.0)
    assert short["slope"] == pytest.approx(0.4)
    assert short["inl_pct"] == pytest.approx(2 / 3, abs=1e-6)
    rows = {row["step_mv"]: row["deviation_pct"] for row in short["rows"]}
    assert rows[300.0] == pytest.approx(2 / 3, abs=1e-6)
    assert rows[100.0] == pytest.approx(-1 / 3, abs=1e-6)
    assert rows[20.0] == pytest.approx(-1 / 3, abs=1e-6)


def test_whole_range_gets_its_own_line():
    short = run("linearity")["settings"]["short"]
    # the line through all four steps is 0.401009 x + 0.268, so 300 mV lies 1.429 mV above it
    assert short["whole_inl_pct"] == pytest.approx(0.7147, abs=1e-3)
    assert short["whole_range_mv"] == (20.0, 500.0)


def test_each_setting_has_its_own_full_scale_and_misses():
    long = run("linearity")["settings"]["long"]
    assert long["full_scale_mv"] == pytest.approx(205.0)
    assert long["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert long["missed"] == [20.0]
    assert long["whole_range_mv"] == (100.0, 500.0)


def test_missed_step_in_the_fit_range_misses_the_row():
    log = text("linearity").replace("step_mv=300.0 phase_ns=0.00 first=A hold_v=0.622000000 bufpk_v=0.660000000 flag=1",
                                    "step_mv=300.0 phase_ns=0.00 first=A hold_v=0.622000000 bufpk_v=0.660000000 flag=0")
    assert run("linearity", log)["settings"]["short"]["inl_pct"] == records.MISSED


def test_flag_high_before_the_step_is_a_miss():
    log = text("linearity").replace("hold_v=0.540000000 bufpk_v=0.580000000 flag=1 flagpre=0",
                                    "hold_v=0.540000000 bufpk_v=0.580000000 flag=1 flagpre=1")
    assert run("linearity", log)["settings"]["short"]["missed"] == [100.0]


def test_linearity_without_full_scale_fails():
    log = "\n".join(line for line in text("linearity").splitlines() if "short step_mv=500.0" not in line)
    with pytest.raises(records.BadInput):
        run("linearity", log.replace("done events=8", "done events=7"))


# CAPTURE
def test_capture_known_answer_and_sign():
    result = run("capture")
    assert result["full_scale_mv"] == pytest.approx(200.0)
    errors = {(row["step_mv"], row["first"]): row["error_pct"] for row in result["rows"]}
    assert errors[(100.0, "A")] == pytest.approx(1.2, abs=1e-9)
    assert errors[(100.0, "B")] == pytest.approx(-0.5, abs=1e-9)
    assert errors[(300.0, "A")] == pytest.approx(-0.7, abs=1e-9)
    assert result["worst"]["step_mv"] == 100.0 and result["worst"]["first"] == "A"
    assert result["over"] == 1


def test_capture_worst_in_both_orders():
    first = [line for line in text("capture").splitlines() if "step_mv=100.0 phase_ns=0.00" in line][0]
    second = [line for line in text("capture").splitlines() if "step_mv=300.0 phase_ns=0.00" in line][0]
    for log in (text("capture"), swap_lines(text("capture"), first, second)):
        assert run("capture", log)["worst"]["error_pct"] == pytest.approx(1.2, abs=1e-9)
    assert records.worst([0.4, -0.7]) == -0.7
    assert records.worst([-0.7, 0.4]) == -0.7


def test_capture_missed_flag_counts_full():
    log = text("capture").replace("hold_v=0.537000000 bufpk_v=0.578000000 flag=1",
                                  "hold_v=0.537000000 bufpk_v=0.578000000 flag=0")
    result = run("capture", log)
    assert result["worst"]["error_pct"] == records.MISSED
    assert result["missed"] == 1


# PILE-UP
def test_pileup_sorts_arrivals_and_frames():
    result = run("pileup")
    assert result["counts"] == {"opened": 4, "before_hold": 1, "after_hold": 2, "under_rst": 1}
    kinds = result["kinds"]
    assert kinds["alone"]["worst_pct"] == pytest.approx(0.5, abs=1e-9)
    assert kinds["before_hold"]["worst_pct"] == pytest.approx(40.0, abs=1e-9)
    assert kinds["after_hold"]["worst_pct"] == pytest.approx(-0.75, abs=1e-9)
    assert kinds["clamped"]["missed"] == 1 and kinds["clamped"]["read"] == 0
    assert (result["missed"], result["late"], result["false"]) == (1, 1, 1)
    assert result["rate_meps"] == pytest.approx(6.25)


def test_pileup_compares_with_the_reference_of_its_phase():
    # Frame 2's reference at phase 5 ns with B first; a reference 20 mV higher there halves its error.
    log = text("pileup").replace("step_mv=300.0 phase_ns=5.00 first=B hold_v=0.620000000",
                                 "step_mv=300.0 phase_ns=5.00 first=B hold_v=0.640000000")
    assert run("pileup", log)["kinds"]["before_hold"]["worst_pct"] == pytest.approx(30.0, abs=1e-9)


def test_pileup_flag_high_at_a_frame_start_is_false():
    log = text("pileup").replace("hold_v=0.541000000 flag=1 flagpre=0", "hold_v=0.541000000 flag=1 flagpre=1")
    assert run("pileup", log)["false"] == 2


def test_pileup_without_a_reference_fails():
    log = "\n".join(line for line in text("pileup").splitlines() if "reference setting=short step_mv=200.0" not in line)
    with pytest.raises(records.BadInput):
        run("pileup", log)


def test_pileup_arrival_outside_frames_fails():
    log = text("pileup").replace("arrival time_ns=1000.0 step_mv=100.0",
                                 "arrival time_ns=990.0 step_mv=100.0\narrival time_ns=1000.0 step_mv=100.0")
    with pytest.raises(records.BadInput):
        run("pileup", log.replace("done arrivals=8", "done arrivals=9"))


# TRIM
def test_trim_reads_each_parity():
    result = run("trim")
    first, second = result["rows"]
    assert first["a_mv"] == pytest.approx(0.4167, abs=1e-3)
    assert first["b_mv"] == pytest.approx(-0.25, abs=1e-3)
    assert first["signed_mv"] == pytest.approx(0.4167, abs=1e-3)
    assert second["residual_mv"] == pytest.approx(1.0833, abs=1e-3)
    assert result["within"] == 1 and result["terms_within"] == 1


def trim_log(terms):
    """A trim log of one draw a pair of terms, read on the case file's ramp of 1/3 mV steps."""
    lines = [f"settings seed=1 draws={len(terms)} sigma_mv=4.9 noise_mv=0.288 bias_mv=0.4 boost_step_pct=0"]
    for number, (a, b) in enumerate(terms, start=1):
        for step in range(8):
            difference = -1.25 + step / 3
            for a_new, term in ((1, a), (0, b)):
                lines.append(f"read draw={number} a_new={a_new} decision={int(difference + term > 0)} "
                             f"difference_mv={difference:.5f}")
        lines.append(f"before number={number} code=64 terms_a_mv={a} terms_b_mv={b}")
        lines.append(f"draw number={number} offset_mv=0.0 code=64 centre=1 terms_a_mv={a} terms_b_mv={b}")
    return "\n".join(lines + [f"done draws={len(terms)}"])


def test_trim_worse_parity_in_both_orders_and_sign():
    for a, b in ((0.5, -0.3), (-0.3, 0.5)):
        row = run("trim", trim_log([(a, b)]))["rows"][0]
        assert row["signed_mv"] == pytest.approx(0.4167, abs=1e-3)
    row = run("trim", trim_log([(-0.9, -0.2)]))["rows"][0]
    assert row["a_mv"] == pytest.approx(-0.9167, abs=1e-3)
    assert row["signed_mv"] == pytest.approx(-0.9167, abs=1e-3)
    assert row["residual_mv"] == pytest.approx(0.9167, abs=1e-3)


def test_trim_search_before_and_ties():
    result = run("trim")
    assert result["before_worst_mv"] == pytest.approx(0.9)
    assert result["before_within"] == 1
    assert result["before_p95_mv"] == pytest.approx(0.7 + 0.95 * 0.2, abs=1e-9)
    assert result["ties"] == 1


def test_trim_search_before_worst_in_both_orders():
    log = text("trim")
    swapped = log.replace("terms_a_mv=0.90000 terms_b_mv=-0.10000", "terms_a_mv=0.10000 terms_b_mv=-0.90000")
    assert run("trim", swapped)["before_worst_mv"] == pytest.approx(-0.9)
    first = "before number=1 code=63 terms_a_mv=0.90000 terms_b_mv=-0.10000"
    second = "before number=2 code=58 terms_a_mv=-0.20000 terms_b_mv=-0.70000"
    assert run("trim", swap_lines(log, first, second))["before_worst_mv"] == pytest.approx(0.9)


def test_trim_without_the_search_before_fails():
    log = "\n".join(line for line in text("trim").splitlines() if not line.startswith("before number=2"))
    with pytest.raises(records.BadInput):
        run("trim", log)
    with pytest.raises(records.BadInput):
        run("trim", text("trim").replace(" bias_mv=0.4000", ""))


def test_trim_reading_far_from_the_terms_fails():
    log = text("trim").replace("terms_a_mv=0.50000", "terms_a_mv=1.00000")
    with pytest.raises(records.BadInput):
        run("trim", log)


def test_trim_draw_beyond_the_ramp_is_unread():
    log = []
    for line in text("trim").splitlines():
        if line.startswith("read draw=2 a_new=1"):
            line = line.replace("decision=0", "decision=1")
        log.append(line)
    result = run("trim", "\n".join(log))
    assert [number for number, _ in result["unread"]] == [2]
    assert len(result["rows"]) == 1


# FALL
def test_fall_counts_lost_and_late_events():
    summary = run("fall")["summary"]
    after, off, before = summary["after"], summary["off"], summary["before"]
    assert (after["lost"], after["centred"], after["hard"]) == (1, 2, 1)
    assert after["late_median_ns"] == pytest.approx(35.0)
    assert after["late_worst_ns"] == pytest.approx(50.0)
    assert after["drop_worst_mv"] == pytest.approx(0.9)
    assert (off["lost"], off["centred"]) == (1, 0)
    assert off["late_median_ns"] == pytest.approx(-2.5)
    assert off["late_worst_ns"] == pytest.approx(5.0)
    assert (before["lost"], before["centred"]) == (0, 3)
    assert before["late_median_ns"] == pytest.approx(30.0)
    assert before["late_worst_ns"] == pytest.approx(40.0)


def test_needed_fall_takes_the_easier_parity_with_its_sign():
    assert records.needed_fall({"terms_a_mv": 0.25, "terms_b_mv": -0.05}) == pytest.approx(0.05)
    assert records.needed_fall({"terms_a_mv": 0.05, "terms_b_mv": -0.25}) == pytest.approx(0.05)
    assert records.needed_fall({"terms_a_mv": 0.37, "terms_b_mv": 0.07}) == pytest.approx(-0.07)
    assert run("fall")["summary"]["after"]["needed_worst_mv"] == pytest.approx(0.2)


def test_fall_worst_in_both_orders():
    log = text("fall")
    first = [line for line in log.splitlines() if line.startswith("fall draw=1 run=after")][0]
    third = [line for line in log.splitlines() if line.startswith("fall draw=3 run=after")][0]
    swapped = swap_lines(log, first, third)
    assert run("fall", swapped)["summary"]["after"]["late_worst_ns"] == pytest.approx(50.0)
    assert run("fall", swapped)["summary"]["after"]["drop_worst_mv"] == pytest.approx(0.9)


def test_fall_without_one_of_its_events_fails():
    for start in ("fall draw=3 run=off", "fall draw=2 run=before"):
        log = "\n".join(line for line in text("fall").splitlines() if not line.startswith(start))
        with pytest.raises(records.BadInput):
            run("fall", log)
    moved = text("fall").replace("fall draw=1 run=off centre=0 code=64", "fall draw=1 run=off centre=0 code=65")
    with pytest.raises(records.BadInput):
        run("fall", moved)
    unlit = text("fall").replace("fall draw=1 run=before centre=1", "fall draw=1 run=before centre=0")
    with pytest.raises(records.BadInput):
        run("fall", unlit)


# GARBLED AND MISSING INPUT
@pytest.mark.parametrize("name", ["linearity", "capture", "pileup", "trim", "fall"])
def test_cut_off_log_fails(name):
    log = text(name)
    cut = log[:log.rindex("done")]
    with pytest.raises(records.BadInput):
        run(name, cut)
    with pytest.raises(records.BadInput):
        run(name, "")


@pytest.mark.parametrize("name, old, new", [
    ("linearity", "hold_v=0.622000000", "hold_v=0.62x"),
    ("linearity", "flag=1 flagpre=0 hold_ns=120.000 peak_ns=94.000 hold_new=B\nevent setting=short step_mv=500.0",
     "flag=1 flagpre=0 hold_ns=120.000 peak_ns=94.000\nevent setting=short step_mv=500.0"),
    ("capture", "first=B hold_v=0.537000000", "first=C hold_v=0.537000000"),
    ("pileup", "clamped=1", "clamped=2"),
    ("pileup", "hold_at_ns=1120.000", "hold_at_ns=nan"),
    ("trim", "read draw=1 a_new=1 decision=0 difference_mv=-1.25000", "read draw=1 a_new=1 decision=0 difference_mv"),
    ("trim", "code=57", "code=57.5"),
    ("fall", "flag=0 hold_ns=-1.000", "flag=2 hold_ns=-1.000"),
    ("fall", "run=before", "run=later"),
    ("fall", "drop_mv=0.90000", "drop_mv=high"),
])
def test_garbled_line_fails(name, old, new):
    log = text(name)
    assert old in log
    with pytest.raises(records.BadInput):
        run(name, log.replace(old, new, 1))


# DOCUMENT
def test_section_is_replaced_and_the_rest_kept(tmp_path):
    document = tmp_path / "records.rst"
    records.update_document(str(document), "Trim residual over drawn offsets", "first trim")
    records.update_document(str(document), "Held-peak linearity", "linearity body")
    records.update_document(str(document), "Trim residual over drawn offsets", "second trim")
    header, sections = records.split_sections(document.read_text())
    assert header.startswith("Model records\n=============")
    assert sections == [("Held-peak linearity", "linearity body"), ("Trim residual over drawn offsets", "second trim")]


def main_arguments(tmp_path, name, log, *extra):
    return [name, str(log), "--params", "model/typical.params", "--command", f"make record-{name}",
            "--doc", str(tmp_path / "records.rst"), "--date", "2026-01-01", *extra]


def test_missing_log_fails_and_is_written(tmp_path):
    assert records.main(main_arguments(tmp_path, "capture", tmp_path / "absent.log")) == 1
    body = dict(records.split_sections((tmp_path / "records.rst").read_text())[1])["Capture error over the event phase"]
    assert "The run failed" in body and "cannot be read" in body and "2026-01-01" in body


def test_failed_simulation_is_written_with_its_reason(tmp_path):
    log = tmp_path / "trim.log"
    log.write_text(text("trim") + "FATAL: morpeak_channel: model/typical.params gives no noise_mv\n")
    assert records.main(main_arguments(tmp_path, "trim", log, "--status", "1")) == 1
    body = (tmp_path / "records.rst").read_text()
    assert "status 1" in body and "gives no noise_mv" in body and "Figure" not in body


def test_good_log_is_written_with_its_table(tmp_path):
    log = tmp_path / "linearity.log"
    log.write_text(text("linearity"))
    assert records.main(main_arguments(tmp_path, "linearity", log)) == 0
    body = (tmp_path / "records.rst").read_text()
    assert "The run had no failure." in body and "0.667" in body and "``model/typical.params``" in body


def test_case_record_writes_every_case(tmp_path):
    first, second = tmp_path / "trim_1.log", tmp_path / "trim_2.log"
    first.write_text(text("trim"))
    second.write_text(text("trim").replace("bias_mv=0.4000", "bias_mv=0.1000"))
    arguments = ["trim", str(first), str(second), "--params", "model/slow_cold.params", "--params",
                 "model/fast_hot.params", "--command", "make record-trim", "--doc", str(tmp_path / "records.rst"),
                 "--date", "2026-01-01"]
    assert records.main(arguments) == 0
    body = (tmp_path / "records.rst").read_text()
    assert "model/slow_cold.params" in body and "model/fast_hot.params" in body and "0.10" in body


def test_case_record_needs_a_parameter_file_for_every_log(tmp_path):
    log = tmp_path / "trim_1.log"
    log.write_text(text("trim"))
    with pytest.raises(SystemExit):
        records.main(["trim", str(log), str(log), "--params", "model/slow_cold.params", "--command", "make",
                      "--doc", str(tmp_path / "records.rst")])
