import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402

SUPPLY = 1.2
GRID = 0.2e-9
LSB = 0.025e-3
CHANGE = 9.6e-9
# the search module's decision output follows the phi2 fall
SEEN = 9.8e-9

# The bench's search: read, first clock, trials a parity, range either way. The untrimmed read gives
# its first clock counted, the trimmed reads their first trial's carrying clock. The +40 mV and
# +200 mV reads centre each parity's range on its threshold in the read before.
UNTRIMMED = (0, 39, 5, 25.6e-3)
TRIMMED = ((1, 114, 9, 6.4e-3), (2, 172, 7, 1.6e-3), (3, 218, 7, 1.6e-3))
CODE5 = 620.7e-9
DONE = 1100.8e-9

# share of a change on the sampling branch that the held one keeps
COUPLING = 0.12


def schedule(reads):
    """Slot and read of the sample of each clock: carry, count, count_again, zero or return.

    The untrimmed read shows one trial to both parities on two clocks in a row. A trimmed read
    starts from both branches at the common point and interleaves the parities, three clocks a trial:
    carry, count and the common point.
    """
    slots = {}
    for read, first, bits, span in reads:
        if read == 0:
            for step in range(bits):
                clock = first + 3 * step
                if step:
                    slots[clock - 1] = ("carry", read, span)
                slots[clock], slots[clock + 1] = ("count", read, span), ("count_again", read, span)
            slots[first + 3 * bits - 1] = ("return", read, span)
            continue
        # both branches settle at the common point before the first trial
        slots[first - 2], slots[first - 1] = ("zero", read, span), ("zero", read, span)
        for step in range(2 * bits):
            slots[first + 3 * step], slots[first + 3 * step + 1] = ("carry", read, span), ("count_again", read, span)
            slots[first + 3 * step + 2] = ("zero", read, span)
        slots[first + 6 * bits - 1] = ("return", read, span)
    return slots


def search(thresholds, reads=(UNTRIMMED, *TRIMMED), coupling=COUPLING):
    """The bench's search on a comparator whose thresholds are thresholds[read] = (A new, B new), in volts.

    Branch A samples on odd clocks, and the held branch keeps coupling times every change of the
    sampling one. Returns the sample level of every clock, the decisions and the trial marks.
    """
    slots = schedule(reads)
    clocks = max(slots) + 3
    brackets, levels, decisions, trials, reading = {}, [0.0] * clocks, [False] * clocks, [False] * clocks, [0] * clocks
    nodes = {"a": 0.0, "b": 0.0}
    current = 0
    for clock in range(1, clocks):
        slot, read, span = slots.get(clock, ("hold", current, 0.0))
        current = read
        reading[clock] = read
        a_new = clock % 2 == 1
        side, other = ("a", "b") if a_new else ("b", "a")
        if (read, side) not in brackets and slot != "hold":
            for parity in ("a", "b"):
                before = brackets.get((read - 1, parity)) if read >= 2 else None
                centre = math.floor(round((before[0] + before[1]) / 2 / LSB, 6)) * LSB if before else 0.0
                brackets[(read, parity)] = [centre - span, centre + span]
        levels[clock] = levels[clock - 2] if clock > 1 else 0.0
        if slot == "carry":
            # the other branch is new on the next clock, so the trial is for its parity
            low, high = brackets[(read, other)]
            trial = round((low + high) / 2 / LSB) * LSB
            levels[clock] = levels[clock - 1] + trial if a_new else levels[clock - 1] - trial
        elif slot in ("zero", "return"):
            levels[clock] = 0.0
        change = levels[clock] - nodes[side]
        nodes[side] += change
        nodes[other] += coupling * change
        trials[clock] = slot in ("count", "count_again")
        pair = thresholds.get(read, (0.0, 0.0))
        pair = pair(clock) if callable(pair) else pair
        decisions[clock] = nodes["a"] - nodes["b"] > pair[0 if a_new else 1]
        if trials[clock]:
            difference = levels[clock] - levels[clock - 1] if a_new else levels[clock - 1] - levels[clock]
            low, high = brackets[(read, side)]
            if decisions[clock] and difference < high:
                brackets[(read, side)][1] = difference
            elif not decisions[clock] and difference > low:
                brackets[(read, side)][0] = difference
    return levels, decisions, trials, reading


def table(thresholds_mv, reads=(UNTRIMMED, *TRIMMED), stop=None, coupling=COUPLING):
    def volts(pair):
        if callable(pair):
            return lambda clock: tuple(value * 1e-3 for value in pair(clock))
        return tuple(value * 1e-3 for value in pair)

    thresholds = {read: volts(pair) for read, pair in thresholds_mv.items()}
    levels, decisions, trials, reading = search(thresholds, reads, coupling)
    clocks = len(levels)
    rows = ["time decision toggle trial reading level_a level_b"]
    end = stop if stop is not None else clocks * offset.CLOCK - GRID
    for index in range(round(end / GRID) + 1):
        time = index * GRID
        clock = min(int(time // offset.CLOCK), clocks - 1)
        a_new = clock % 2 == 1

        # each word takes the level of its branch's next sample just after the clock before it
        def word(branch_odd):
            own = clock if (clock % 2 == 1) == branch_odd else clock - 1
            if time - clock * offset.CLOCK >= CHANGE and own < clock:
                own = clock + 1
            return levels[own] if 0 <= own < clocks else 0.0

        seen = decisions[clock] if time - clock * offset.CLOCK >= SEEN else clock > 0 and decisions[clock - 1]
        rows.append(
            f"{time:.6e} {SUPPLY if seen else 0.0:g} {SUPPLY if a_new else 0.0:g} "
            f"{SUPPLY if trials[clock] else 0.0:g} {reading[clock]:g} {word(True):.9e} {word(False):.9e}"
        )
    return "\n".join(rows)


def log(code5=CODE5, done=DONE):
    return "\n".join([f"supply_v = {SUPPLY}", f"search_code5 = {code5:e}", f"search_done = {done:e}"])


def run(thresholds_mv, **options):
    return offset.figures(offset.parse(log()), offset.read_table(table(thresholds_mv, **options)))


def figures(thresholds_mv):
    lines, failures = run(thresholds_mv)
    assert not failures
    return offset.parse("\n".join(lines))


HALF = LSB * 1e3 / 2 + 1e-6
RANGE_MV = 6.4


def near(expected, coupling=COUPLING):
    """Within half a step, the coupling's square of the threshold and its cube of the range.

    Each count's new branch takes back its share of the carrying branch's change and hands that share
    of the share to the carried trial; the carrying change itself holds a share of the other parity's
    last trial.
    """
    return pytest.approx(expected, abs=HALF + coupling ** 2 * abs(expected) + coupling ** 3 * RANGE_MV)


def test_known_thresholds_on_each_parity():
    values = figures({0: (3.0, 2.2), 1: (0.61, -0.23), 2: (0.33, 0.12), 3: (-0.14, 0.52)})
    assert values["offset1_a_mv"] == near(-0.61)
    assert values["offset1_b_mv"] == near(0.23)
    assert values["offset1_mv"] == near(-0.19)
    assert values["bias1_mv"] == near(-0.42)
    assert values["offset3_a_mv"] == near(0.14)
    assert values["offset3_b_mv"] == near(-0.52)
    assert values["bias3_mv"] == near(0.33)


def test_untrimmed_offset_over_the_range_in_both_signs():
    for mean in (-14.0, 4.0, 21.0):
        values = figures({0: (-mean + 0.7, -mean - 0.7), 1: (0.4, -0.4)})
        assert values["untrimmed_mv"] == pytest.approx(mean, abs=0.8 + 1e-6)
        assert values["untrimmed_step_mv"] == pytest.approx(1.6)


def test_trimmed_reads_to_the_resolution():
    for threshold in (0.0123, -1.4567, 2.9, -3.1, 4.4321, -6.2):
        values = figures({1: (threshold, -threshold), 2: (threshold, -threshold), 3: (threshold, -threshold)})
        assert values["offset1_a_mv"] == near(-threshold)
        assert values["offset1_b_mv"] == near(threshold)


def test_residual_is_the_worst_parity_in_both_orders():
    for first, last in ((0.5, -0.9), (-0.9, 0.5)):
        values = figures({1: (-first, -0.1), 2: (-0.1, -0.1), 3: (-0.1, -last)})
        assert values["residual_mv"] == near(0.9)
        assert values["residual_signed_mv"] == near(-0.9)


def test_parity_bias_is_the_worst_level_in_both_orders():
    for first, last in ((0.2, -0.6), (-0.6, 0.2)):
        values = figures({1: (-first, first), 2: (0.0, 0.0), 3: (-last, last)})
        assert values["parity_bias_mv"] == near(0.6)


def test_threshold_beyond_the_range_is_printed_at_its_edge():
    lines, failures = run({1: (7.0, -8.0), 2: (7.0, -8.0), 3: (7.0, -8.0)})
    values = offset.parse("\n".join(lines))
    assert values["offset1_a_mv"] == pytest.approx(-6.4)
    assert values["offset1_b_mv"] == pytest.approx(6.4)
    assert any("read 1, parity a" in failure and "above" in failure for failure in failures)
    assert any("read 1, parity b" in failure and "below" in failure for failure in failures)


def test_lifted_read_beyond_its_range_is_printed_at_its_edge():
    """A +40 mV or +200 mV read covers 1.6 mV either side of the read before."""
    lines, failures = run({1: (0.1, 0.1), 2: (2.0, -1.8), 3: (1.0, -1.0)})
    values = offset.parse("\n".join(lines))
    assert values["offset2_a_mv"] == pytest.approx(-1.7, abs=0.05)
    assert values["offset2_b_mv"] == pytest.approx(1.5, abs=0.05)
    assert values["residual_mv"] == pytest.approx(1.7, abs=0.05)
    assert any("read 2, parity a" in failure and "above" in failure for failure in failures)
    assert any("read 2, parity b" in failure and "below" in failure for failure in failures)
    assert not any("read 1" in failure or "read 3" in failure for failure in failures)


def test_parity_bias_beyond_the_range_fails_in_both_orders():
    for first, second in ((7.0, 7.5), (-7.5, -7.0)):
        lines, failures = run({1: (0.1, 0.1), 2: (first, second), 3: (0.1, 0.1)})
        values = offset.parse("\n".join(lines))
        assert values["bias2_mv"] == pytest.approx(0.0)
        assert values["parity_bias_mv"] == pytest.approx(offset.UNREAD_BIAS_MV)
    values = figures({1: (0.1, 0.1), 2: (0.3, -0.1), 3: (0.1, 0.1)})
    assert values["parity_bias_mv"] == near(0.2)


def test_search_clocks():
    assert offset.search_clocks(offset.parse(log(code5=600e-9, done=1090e-9))) == 57


def test_read_cut_short_names_its_step():
    lines, failures = run({1: (0.1, 0.1), 3: (0.3, 0.2)}, stop=2480e-9)
    values = offset.parse("\n".join(lines))
    assert "offset3_a_mv" in values
    assert any("read 3" in failure and "read only to" in failure for failure in failures)


def test_missing_read_gives_no_residual():
    lines, failures = run({1: (0.1, 0.1)}, stop=1800e-9)
    values = offset.parse("\n".join(lines))
    assert "residual_mv" not in values and "parity_bias_mv" not in values
    assert "offset1_mv" in values
    assert any("read 3" in failure for failure in failures)


def test_untrimmed_read_into_the_search_fails():
    text = table({1: (0.1, 0.1)})
    with pytest.raises(offset.BadInput):
        offset.figures(offset.parse(log(code5=600e-9)), offset.read_table(text))


def test_contradicting_decisions_fail():
    parity = [(1e-9, 0.0, True), (2e-9, -1.6e-3, False), (3e-9, -0.8e-3, False), (4e-9, -1.2e-3, True)]
    with pytest.raises(offset.BadInput):
        offset.search_threshold(parity)


def test_garbled_table_fails():
    header = "time decision toggle trial reading level_a level_b"
    with pytest.raises(offset.BadInput):
        offset.read_table(f"{header}\n1e-9 0 0 0 0 0\n2e-9 0 0 0 0 0\n")
    with pytest.raises(offset.BadInput):
        offset.read_table("time decision toggle difference\n1e-9 0 0 0\n2e-9 0 0 0\n")
    with pytest.raises(offset.BadInput):
        offset.read_table(f"{header}\n1e-9 0 0 0 0 0 x\n2e-9 0 0 0 0 0 0\n")


def test_read_index_out_of_range_fails():
    text = table({}).replace(" 3 ", " 5 ")
    with pytest.raises(offset.BadInput):
        offset.figures(offset.parse(log()), offset.read_table(text))


def test_missing_supply_fails():
    text = log().replace(f"supply_v = {SUPPLY}", "")
    with pytest.raises(offset.BadInput):
        offset.figures(offset.parse(text), offset.read_table(table({})))


def test_missing_files_fail(tmp_path):
    assert offset.main([str(tmp_path / "run.log"), str(tmp_path / "decisions.txt")]) == 1


def test_either_parity_first():
    for shift in (0, 1):
        reads = (UNTRIMMED, *((read, first + shift, bits, span) for read, first, bits, span in TRIMMED))
        lines, failures = run({1: (0.61, -0.23), 2: (-0.23, 0.61), 3: (0.0, 0.0)}, reads=reads)
        values = offset.parse("\n".join(lines))
        assert not failures
        assert values["offset1_a_mv"] == near(-0.61)
        assert values["offset1_b_mv"] == near(0.23)
        assert values["offset2_a_mv"] == near(0.23)
        assert values["offset2_b_mv"] == near(-0.61)


def test_offset_moving_through_a_read_gives_no_parity_bias():
    """An offset that still settles after the search reaches both parities alike, whichever way it moves.

    Read one parity after the other, a fall of 0.4 mV over the read would give a bias of about 0.1 mV.
    """
    first, clocks = TRIMMED[0][1], 6 * TRIMMED[0][2]
    for start, end in ((0.5, 0.1), (-0.1, 0.3)):
        def moving(clock, start=start, end=end):
            share = min(max((clock - first) / clocks, 0.0), 1.0)
            return (start + (end - start) * share,) * 2
        values = figures({1: moving, 2: (0.0, 0.0), 3: (0.0, 0.0)})
        assert abs(values["bias1_mv"]) <= HALF
        assert -max(start, end) - HALF <= values["offset1_mv"] <= -min(start, end) + HALF


def test_coupling_of_the_held_branch_stays_below_the_step():
    for coupling in (0.0, 0.125):
        lines, failures = run({0: (-9.3, -8.1), 1: (1.43, -2.87), 2: (0.23, -1.37), 3: (0.0, 0.0)}, coupling=coupling)
        values = offset.parse("\n".join(lines))
        assert not failures
        assert values["offset0_mv"] == pytest.approx(8.7, abs=0.8 + 1e-6)
        assert values["offset1_a_mv"] == near(-1.43, coupling)
        assert values["offset1_b_mv"] == near(2.87, coupling)
        assert values["offset2_a_mv"] == near(-0.23, coupling)
        assert values["offset2_b_mv"] == near(1.37, coupling)


def test_untrimmed_parities_apart_by_more_than_the_step_bracket_each_one():
    for first, second in ((3.0, -2.0), (-2.0, 3.0), (10.0, 9.0)):
        values = figures({0: (first, second), 1: (0.1, 0.1)})
        half = values["untrimmed_step_mv"] / 2 + 1e-6
        assert values["untrimmed_step_mv"] > 1.6
        assert values["offset0_a_mv"] == pytest.approx(-first, abs=half)
        assert values["offset0_b_mv"] == pytest.approx(-second, abs=half)


def test_trial_whose_new_branch_moved_fails(tmp_path, capsys):
    case = os.path.join(os.path.dirname(__file__), "cases", "trim_moved_branch.txt")
    with open(case) as decisions:
        table_text = decisions.read()
    with pytest.raises(offset.BadInput, match="moves its new branch"):
        offset.trials(offset.read_table(table_text), SUPPLY / 2)
    log_path = tmp_path / "run.log"
    log_path.write_text(log())
    assert offset.main([str(log_path), case]) == 1
    assert "moves its new branch" in capsys.readouterr().err


# SEARCH ON A COMPARATOR MODEL
ROOT = os.path.join(os.path.dirname(__file__), "..")


def search_trials(tmp_path, thresholds_mv, coupling):
    """Trials of the search module itself, by read and parity, as offset.search_threshold takes them."""
    binary = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "tests", "cases", "trim_search_tb.sv"),
                    os.path.join(ROOT, "benches", "trim_search.sv")], check=True, capture_output=True)
    arguments = [f"+t{read}{side}={round(value / LSB * 1e-3 * 1000)}"
                 for read, pair in thresholds_mv.items() for side, value in zip("ab", pair)]
    output = subprocess.run(["vvp", "-n", str(binary), f"+coupling={round(coupling * 1000)}", *arguments],
                            check=True, capture_output=True, text=True).stdout
    found = {}
    for line in output.splitlines():
        if line.startswith("trial "):
            clock, read, a_new, level_a, level_b, high = (int(word) for word in line.split()[1:])
            found.setdefault((read, "a" if a_new else "b"), []).append((clock, (level_a - level_b) * LSB, high == 1))
    return found


def test_search_module_reads_known_thresholds_in_both_orders(tmp_path):
    thresholds = {0: (-8.3, -7.9), 1: (0.61, -0.23), 2: (-0.23, 0.61), 3: (-1.42, 1.93)}
    found = search_trials(tmp_path, thresholds, COUPLING)
    for read, pair in thresholds.items():
        for side, expected in zip("ab", pair):
            trials = found[(read, side)]
            assert len(trials) == {0: 5, 1: 9}.get(read, 7)
            value, width, edge = offset.search_threshold(trials)
            assert edge is None
            assert value * 1e3 == (pytest.approx(expected, abs=0.8) if read == 0 else near(expected))
            if read:
                assert width == pytest.approx(LSB)


def test_search_module_ends_a_lifted_read_at_its_edge(tmp_path):
    """The module's +200 mV read spans 1.6 mV either side of its +40 mV read, in 0.025 mV steps."""
    thresholds = {0: (0.0, 0.0), 1: (0.61, -0.23), 2: (0.61, -0.23), 3: (-4.42, 5.13)}
    found = search_trials(tmp_path, thresholds, COUPLING)
    below, width_a, edge_a = offset.search_threshold(found[(3, "a")])
    above, width_b, edge_b = offset.search_threshold(found[(3, "b")])
    assert (edge_a, edge_b) == ("below", "above")
    assert below * 1e3 == pytest.approx(0.61 - 1.6, abs=0.05)
    assert above * 1e3 == pytest.approx(-0.23 + 1.6, abs=0.05)
    assert width_a == pytest.approx(LSB) and width_b == pytest.approx(LSB)
