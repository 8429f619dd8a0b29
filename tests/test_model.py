import re
import subprocess
from pathlib import Path

import pytest

from sawtail import blocks

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params.txt"
MODEL = ROOT / "model" / "sawtail.sv"
VREF = 1.6
HIGH_NS = 2.25


@pytest.fixture(scope="module")
def access_bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "access.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches" / "model_access_tb.sv"),
                    str(MODEL)], check=True)
    return binary


@pytest.fixture(scope="module")
def timing_bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "model_timing_tb.sv"), str(MODEL)],
                   check=True)
    return binary


@pytest.fixture(scope="module")
def sleep_bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "sleep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "model_sleep_tb.sv"), str(MODEL)],
                   check=True)
    return binary


def run(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


# The model's file may hold names that blocks.read_params does not take, so the equations read it directly.
def values(path):
    lines = (line.split() for line in path.read_text().splitlines())
    return {words[0]: float(words[1]) for words in lines if words and not words[0].startswith("#")}


def params(tmp_path, **changes):
    text = PARAMS.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^{name} .*$", f"{name} {value}", text)
        assert count == 1
    path = tmp_path / "model.params"
    path.write_text(text)
    return path


@pytest.mark.parametrize("code", [0, 2, 5])
def test_access_follows_the_equations(access_bench, code):
    status, log = run(access_bench, f"+trim={code}", f"+sawtail_params={PARAMS}")
    assert status == 0, log
    found = re.search(r"(?m)^model_access code=(\d) read0_ns=([0-9.]+) read1_ns=([0-9.]+)$", log)
    assert found and int(found[1]) == code
    corner = values(PARAMS)
    # the model's delays are rounded to its 1 ps precision
    assert float(found[2]) == pytest.approx(blocks.read(corner, code, VREF, 0, HIGH_NS), abs=0.003)
    assert float(found[3]) == pytest.approx(blocks.read(corner, code, VREF, 1, HIGH_NS), abs=0.003)


def test_read_of_zero_fails_when_the_split_is_short_of_the_offset(access_bench):
    # code 7 leaves the bitline 150 mV above VREF
    status, log = run(access_bench, "+trim=7", f"+sawtail_params={PARAMS}")
    assert status != 0
    assert "read of row 3" in log


def test_read_of_one_fails_when_the_offset_exceeds_the_split(access_bench, tmp_path):
    # a 1 leaves the bitline 195 mV above VREF, short of a 250 mV offset
    status, log = run(access_bench, "+trim=0", f"+sawtail_params={params(tmp_path, offset_v=0.25)}")
    assert status != 0
    assert "read of row 12" in log


def test_read_fails_when_the_clock_falls_before_the_decision(access_bench, tmp_path):
    # SE at 1.4 ns, then 1.0 ns to decide, past the read's end 0.1 ns after the falling edge at 2.25 ns
    status, log = run(access_bench, "+trim=0", f"+sawtail_params={params(tmp_path, decide_ns=1.0)}")
    assert status != 0


def test_read_decided_after_the_falling_edge_but_before_the_end_passes(access_bench, tmp_path):
    # SE at 1.4 ns and 0.9 ns to decide: 2.30 ns, after the falling edge but before the read ends at 2.35 ns
    status, log = run(access_bench, "+trim=0", f"+sawtail_params={params(tmp_path, decide_ns=0.9)}")
    assert status == 0, log


@pytest.mark.parametrize("change", [
    lambda text: text.replace("offset_v 0.003\n", ""),
    lambda text: text + "offset_v 0.003\n",
    lambda text: text + "offset_mv 3\n",
    lambda text: text.replace("hold_ns 0.2", "hold_ns 0.2x"),
    lambda text: text.replace("hold_ns 0.2", "hold_ns"),
    lambda text: text.replace("se_ns_3 1.10", "se_ns_3 1.10 1.20"),
    lambda text: text.replace("sleep_supply_a 5e-10\n", ""),
    lambda text: text.replace("sleep_supply_a 5e-10", "sleep_supply_a 5e-10A"),
    lambda text: text.replace("sleep_supply_a 5e-10", "sleep_supply_na 0.5"),
])
def test_garbled_parameter_file_stops_the_model(access_bench, tmp_path, change):
    path = tmp_path / "model.params"
    path.write_text(change(PARAMS.read_text()))
    status, log = run(access_bench, "+trim=2", f"+sawtail_params={path}")
    assert status != 0
    assert "FATAL" in log


def test_missing_parameter_file_stops_the_model(access_bench, tmp_path):
    status, log = run(access_bench, "+trim=2", f"+sawtail_params={tmp_path / 'none.params'}")
    assert status != 0
    assert "cannot open" in log


def test_model_without_a_parameter_file_named_stops(access_bench):
    status, _ = run(access_bench, "+trim=2")
    assert status != 0


def test_unreliable_cycles_give_x(timing_bench):
    status, log = run(timing_bench, f"+sawtail_params={PARAMS}")
    assert status == 0, log
    assert log.splitlines()[0] == "model_timing setup=xxxx hold=xxxx same_row=xxxx clean=5555"


def test_sleep_ignores_accesses_and_wakes_one_cycle_late(sleep_bench):
    status, log = run(sleep_bench, f"+sawtail_params={PARAMS}")
    assert status == 0, log
    assert "FAIL" not in log
    assert log.splitlines()[0] == "model_sleep errors=0"
