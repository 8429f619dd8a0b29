import pytest

from sawtail import stimulus


def test_pattern_reads_every_bit_of_every_row_twice():
    cycles = stimulus.pattern_cycles()
    reads = stimulus.expected_reads(cycles, stimulus.initial_array(cycles))
    assert len(reads) * stimulus.BITS == 512
    rows = [cycles[cycle]["read"] for cycle, _ in reads]
    assert sorted(rows) == sorted(list(range(16)) * 2)


def test_pattern_reads_checkerboard_then_inverse():
    cycles = stimulus.pattern_cycles()
    reads = stimulus.expected_reads(cycles, stimulus.initial_array(cycles))
    for number, (cycle, bits) in enumerate(reads):
        row = cycles[cycle]["read"]
        assert bits == stimulus.checkerboard(row, inverse=number >= 16)


def test_every_read_switches_every_output():
    cycles = stimulus.pattern_cycles()
    reads = stimulus.expected_reads(cycles, stimulus.initial_array(cycles))
    for (_, before), (_, after) in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(before, after))


def test_every_write_flips_its_cells():
    cycles = stimulus.pattern_cycles()
    array = stimulus.initial_array(cycles)
    for cycle in cycles:
        if cycle["write"]:
            row, data = cycle["write"]
            assert all(old != new for old, new in zip(array[row], data))
            array[row] = data


def test_neighbouring_rows_overlap():
    cycles = stimulus.pattern_cycles()
    both = [cycle for cycle in cycles if cycle["write"] and cycle["read"] is not None]
    assert len(both) >= 30
    assert all(cycle["write"][0] != cycle["read"] for cycle in both)
    assert sum(abs(cycle["write"][0] - cycle["read"]) == 1 for cycle in both) >= 16


def test_power_schedule_is_seeded_and_alternates():
    assert stimulus.power_cycles() == stimulus.power_cycles()
    assert stimulus.power_cycles(1) != stimulus.power_cycles(2)
    kinds = ["write" if cycle["write"] else "read" for cycle in stimulus.power_cycles()]
    assert kinds == ["write", "read"] * (stimulus.POWER_CYCLES // 2)


def test_inputs_change_just_after_the_rising_edge():
    lines = stimulus.sources(stimulus.pattern_cycles(), 0.45)
    data = next(line for line in lines if line.startswith("vsrc_d0 "))
    times = [float(word[:-1]) for word in data.split("(")[1].split()[2::2]]
    edges = [stimulus.edge_time(cycle) for cycle in range(40)]
    for moment in times[::2]:
        assert any(0 < moment - edge <= 0.5 for edge in edges)


def test_sleep_follows_the_pattern_with_accesses_asserted():
    cycles = stimulus.pattern_with_sleep()
    assert cycles[:len(stimulus.pattern_cycles())] == stimulus.pattern_cycles()
    asleep = [cycle for cycle in cycles if cycle.get("sleep")]
    assert len(asleep) == 3
    assert all(cycle["write"] and cycle["read"] is not None for cycle in asleep)
    assert len(cycles) - len(stimulus.pattern_cycles()) == 8


def test_sleep_pin_is_high_only_in_the_cycles_asleep():
    cycles = stimulus.pattern_with_sleep()
    levels = stimulus.levels(cycles)
    assert [state["sleep"] for state in levels] == [int(bool(cycle.get("sleep"))) for cycle in cycles]


def test_accesses_asleep_are_ignored_and_the_outputs_hold():
    cycles = stimulus.pattern_with_sleep()
    array = stimulus.initial_array(cycles)
    checks, wake_read = stimulus.sleep_checks(cycles, array)
    reads = dict(stimulus.expected_reads(cycles, array))
    first = next(index for index, cycle in enumerate(cycles) if cycle.get("sleep"))
    last_read = reads[first - 1]
    # asleep and in the wake-up cycle the outputs keep the last read
    for cycle, bits in checks[:4]:
        assert bits == last_read
    assert cycles[wake_read - 1].get("wake")
    # the rows that the ignored writes aimed at read back the inverse pattern that they held
    for cycle, bits in checks[4:]:
        assert bits == stimulus.checkerboard(cycles[cycle]["read"], inverse=True)


def test_a_read_or_write_asleep_would_change_the_outputs():
    cycles = stimulus.pattern_with_sleep()
    array = stimulus.initial_array(cycles)
    checks, _ = stimulus.sleep_checks(cycles, array)
    held = checks[0][1]
    for cycle in cycles:
        if cycle.get("sleep"):
            assert stimulus.checkerboard(cycle["read"], inverse=True) != held
            row, data = cycle["write"]
            assert all(new != old for new, old in zip(data, stimulus.checkerboard(row, inverse=True)))
    reads = [bits for _, bits in checks[3:]]
    for before, after in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(before, after))


def test_only_the_pattern_bench_appends_sleep():
    assert stimulus.bench_cycles("pattern") == stimulus.pattern_with_sleep()
    assert stimulus.bench_cycles("pattern55") == stimulus.pattern_cycles()


def test_clock_falls_at_the_duty_share_of_the_period():
    for duty in (0.45, 0.55):
        clock = stimulus.pin_steps(stimulus.pattern_cycles(), duty)["clk"]
        rises = [moment for moment, level in clock[1:] if level]
        falls = [moment for moment, level in clock[1:] if not level]
        assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([duty * stimulus.PERIOD_NS] * len(rises))


def test_altered_vector_holds_the_deck_source_steps():
    points = [(0, 1), (2.0, 0), (7.3, 1)]
    vdd = 1.62
    deck_words = stimulus.pwl(points).removeprefix("pwl(").removesuffix(")").replace("{vdd}", str(vdd)).split()
    deck_values = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in deck_words]
    vector = [float(word) for word in stimulus.pwl_vector(points, vdd).strip("[ ]").split()]
    assert vector == pytest.approx(deck_values, abs=1e-15)
    assert vector[:2] == [0.0, vdd]
    assert vector[2:6] == pytest.approx([2.0e-9, vdd, 2.05e-9, 0.0])
