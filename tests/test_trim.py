import importlib.util
import random
import tomllib
from pathlib import Path

import numpy as np
import pytest

import rawfile
from sawtail import trim, waveform
from sawtail.trim import TrimError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def sweep(passing):
    return [(code, code in passing) for code in range(8)]


def bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# choice from known failing codes
@pytest.mark.parametrize("name,expected", [
    ("sweep_all_pass.csv", (7, 6)),
    ("sweep_edge_at_5.csv", (5, 4)),
    ("sweep_slow_and_fast_fail.csv", (5, 4)),
    ("sweep_hole_below_chosen.csv", (7, 6)),
    ("sweep_shuffled.csv", (4, 3)),
])
def test_choice_from_file(name, expected):
    assert trim.choose(trim.read_sweep(CASES / name)) == expected


@pytest.mark.parametrize("passing,expected", [
    ({1, 2}, (2, 1)),
    ({0, 1, 2, 3}, (3, 2)),
    ({3, 4, 5, 6}, (6, 5)),
    ({6, 7}, (7, 6)),
])
def test_choice_is_one_step_below_the_fastest(passing, expected):
    assert trim.choose(sweep(passing)) == expected


def test_mapping_and_pairs_agree():
    passing = {0, 1, 2, 3, 4}
    assert trim.choose({code: code in passing for code in range(8)}) == trim.choose(sweep(passing)) == (4, 3)


@pytest.mark.parametrize("passing", [{0, 1, 2, 3, 4, 5}, {2, 3, 4, 5}, {0, 1, 2, 3, 4, 6, 7}, {4, 5}])
def test_order_of_results_does_not_matter(passing):
    results = sweep(passing)
    expected = trim.choose(results)
    assert trim.choose(list(reversed(results))) == expected
    draw = random.Random(20261223)
    for _ in range(10):
        shuffled = list(results)
        draw.shuffle(shuffled)
        assert trim.choose(shuffled) == expected


def test_hole_below_the_chosen_code_is_ignored():
    assert trim.choose(sweep({0, 1, 2, 3, 4, 6, 7})) == (7, 6)


# failure cases
@pytest.mark.parametrize("name,reason", [
    ("sweep_none_pass.csv", "no code passes"),
    ("sweep_only_slowest.csv", "only code 0"),
    ("sweep_hole_at_chosen.csv", "code 6, one step slower, fails"),
])
def test_failed_trim_raises(name, reason):
    with pytest.raises(TrimError, match=reason):
        trim.choose(trim.read_sweep(CASES / name))


@pytest.mark.parametrize("passing", [set(), {0}, {5, 7}, {0, 1, 2, 3, 4, 5, 7}, {7}])
def test_failed_trim_raises_in_every_order(passing):
    results = sweep(passing)
    for order in (results, list(reversed(results))):
        with pytest.raises(TrimError):
            trim.choose(order)


# garbled or missing results
@pytest.mark.parametrize("name", [
    "sweep_code_9.csv", "sweep_word.csv", "sweep_number.csv", "sweep_missing_code.csv", "sweep_duplicate.csv",
    "sweep_short_row.csv", "sweep_header.csv",
])
def test_garbled_sweep_file_fails(name):
    with pytest.raises(TrimError):
        trim.choose(trim.read_sweep(CASES / name))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.read_sweep(tmp_path / "absent.csv")


@pytest.mark.parametrize("results", [
    [(code, True) for code in range(7)],
    [(code, True) for code in range(8)] + [(3, False)],
    [(code, True) for code in range(7)] + [(9, True)],
    [(code, True) for code in range(7)] + [(-1, True)],
    [(code, True) for code in range(7)] + [("7", True)],
    [(code, True) for code in range(7)] + [(7.0, True)],
    [(code, True) for code in range(7)] + [(True, True)],
    [(code, True) for code in range(7)] + [(7, 1)],
    [(code, True) for code in range(7)] + [(7, "true")],
    [(code, True) for code in range(7)] + [(7, None)],
    [(code, True) for code in range(7)] + [(7,)],
    [(code, True) for code in range(7)] + [(7, True, "extra")],
    [],
    None,
    7,
])
def test_garbled_results_fail(results):
    with pytest.raises(TrimError):
        trim.choose(results)


# committed table
def test_table_reads_chosen_codes():
    assert trim.read_table(CASES / "table_good.csv") == {"tt": 6, "ss_cold": 4, "ff_hot": 6}
    assert trim.read_codes(CASES / "table_good.csv")["ss_cold"] == (5, 4)
    assert trim.committed_code("ss_cold", CASES / "table_good.csv") == 4


@pytest.mark.parametrize("name", [
    "table_no_generator.csv", "table_not_one_step.csv", "table_word.csv", "table_twice.csv", "table_placeholder.csv",
    "table_no_header.csv",
])
def test_garbled_table_fails(name):
    with pytest.raises(TrimError):
        trim.read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.read_table(tmp_path / "absent.csv")
    with pytest.raises(TrimError):
        trim.committed_code("tt", tmp_path / "absent.csv")


def test_corner_missing_from_table_fails():
    with pytest.raises(TrimError, match="sf_cold"):
        trim.committed_code("sf_cold", CASES / "table_good.csv")


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "codes.csv"
    trim.write_table({"tt": (7, 6), "fs_hot": (4, 3)}, "tests", path)
    assert path.read_text().splitlines()[0] == "# generated by tests"
    assert trim.read_codes(path) == {"tt": (7, 6), "fs_hot": (4, 3)}


@pytest.mark.parametrize("codes", [{"tt": (7, 7)}, {"tt": (0, -1)}, {"tt": (8, 7)}])
def test_table_of_impossible_codes_is_not_written(tmp_path, codes):
    with pytest.raises(TrimError):
        trim.write_table(codes, "tests", tmp_path / "codes.csv")
    assert not (tmp_path / "codes.csv").exists()


def test_committed_table_covers_every_locked_corner():
    limits = tomllib.loads((ROOT / "signoff" / "sawtail.limits.toml").read_text())
    codes = trim.read_codes()
    assert sorted(codes) == sorted(corner["name"] for corner in limits["corner"])
    assert trim.TABLE.read_text().startswith("# generated by benches/trim.py --table ")


# trim bench control block
def test_bench_runs_each_code_with_its_trim_levels():
    lines = bench().control(1.62, "schematic")
    assert "set num_threads=1" in lines
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 8
    for code, index in enumerate(transients):
        levels = [float(line.split("=")[1]) for line in lines[index - 3:index]]
        assert levels == [1.62 if code >> bit & 1 else 0 for bit in range(3)]
        assert lines[index + 1] == f"write code{code}.raw"


def test_bench_fails_without_raw_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench().sweep(tmp_path, "schematic", 1.8)


def test_bench_fails_on_a_raw_file_of_another_code(tmp_path):
    time = np.linspace(0, 8e-9, 81)
    signals = {f"v(trim{bit})": np.full_like(time, 1.8 if bit == 0 else 0.0) for bit in range(3)}
    table = waveform.read(rawfile.write(tmp_path / "code0.raw", time, signals))
    module = bench()
    module.check_pins(table, 1, 1.8)
    with pytest.raises(ValueError, match="TRIM0"):
        module.check_pins(table, 0, 1.8)
