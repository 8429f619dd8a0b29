from pathlib import Path

import pytest

from sawtail import production, trim
from sawtail.trim import TrimError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return production.build(tmp_path_factory.mktemp("march"))


def passed(results):
    return {code: result.passed for code, result in results.items()}


# known failing codes
@pytest.mark.parametrize("name,failing,expected", [
    ("model_fails_6_7.params", {6, 7}, (5, 4)),
    ("model_fails_0_6_7.params", {0, 6, 7}, (5, 4)),
])
def test_known_failing_codes(program, tmp_path, name, failing, expected):
    results = production.sweep(program, CASES / name, tmp_path)
    assert passed(results) == {code: code not in failing for code in trim.CODES}
    assert trim.choose(passed(results)) == expected

    # The first read of March C- is the r0 of address 0, and every failing code here already fails it.
    assert all(results[code].fail_addr == 0 for code in failing)


def test_production_of_one_corner(tmp_path):
    fastest, chosen, results = production.production(CASES / "model_fails_6_7.params", tmp_path)
    assert (fastest, chosen) == (5, 4)
    assert sorted(results) == list(trim.CODES)
    assert all(result.code == code for code, result in results.items())


# order of the sweep and of its results
def test_sweep_down_gives_the_same_choice(program, tmp_path):
    params = CASES / "model_fails_0_6_7.params"
    up = production.sweep(program, params, tmp_path, order=trim.CODES)
    down = production.sweep(program, params, tmp_path, order=reversed(trim.CODES))
    assert list(down) == [7, 6, 5, 4, 3, 2, 1, 0]
    assert passed(up) == passed(down)

    pairs = sorted(passed(up).items())
    assert trim.choose(pairs) == trim.choose(pairs[::-1]) == trim.choose(passed(down)) == (5, 4)


# corners that cannot be trimmed
@pytest.mark.parametrize("name,message", [
    ("model_fails_all.params", "no code passes"),
    ("model_only_code_0.params", "only code 0 passes"),
    ("model_hole_at_4.params", "code 5 passes but code 4"),
])
def test_refused_corner(program, tmp_path, name, message):
    results = production.sweep(program, CASES / name, tmp_path)
    with pytest.raises(TrimError, match=message):
        trim.choose(passed(results))


def test_refused_corner_end_to_end(tmp_path):
    with pytest.raises(TrimError, match="code 5 passes but code 4"):
        production.production(CASES / "model_hole_at_4.params", tmp_path)


# garbled or missing inputs
def test_missing_parameter_file(tmp_path):
    with pytest.raises(TrimError, match="missing parameter file"):
        production.run(tmp_path / "march.vvp", CASES / "model_nowhere.params", 3, tmp_path)


@pytest.mark.parametrize("name,message", [
    ("model_garbled_line.params", "is not 'name value'"),
    ("model_missing_offset.params", "has no offset_v"),
])
def test_model_refuses_parameters(program, tmp_path, name, message):
    with pytest.raises(TrimError, match=f"exited with 1.*{message}"):
        production.sweep(program, CASES / name, tmp_path)


def test_missing_program(tmp_path):
    with pytest.raises(TrimError, match="missing program"):
        production.run(tmp_path / "march.vvp", CASES / "model_fails_6_7.params", 3, tmp_path)


def test_missing_source(tmp_path):
    sources = [*production.SOURCES[:2], tmp_path / "march_tb.sv"]
    with pytest.raises(TrimError, match="missing source"):
        production.build(tmp_path, sources)


def test_compile_error(tmp_path):
    broken = tmp_path / "march_tb.sv"
    broken.write_text("module march_tb;\n    initial $display(\"march\")\nendmodule\n")
    with pytest.raises(TrimError, match="iverilog exited"):
        production.build(tmp_path / "work", [*production.SOURCES[:2], broken])


# result lines as vvp prints them
FINISH = "benches/march_tb.sv:92: $finish called at 826125 (1ps)"


@pytest.mark.parametrize("text,code,expected", [
    (f"march code=5 pass=1 fail_addr=0 cycles=161\n{FINISH}\n", 5, (5, True, 0, 161)),
    (f"march code=7 pass=0 fail_addr=12 cycles=161\n{FINISH}\n", 7, (7, False, 12, 161)),
    ("  march code=0 pass=0 fail_addr=0 cycles=161  \n", 0, (0, False, 0, 161)),
])
def test_result_line(text, code, expected):
    assert production.parse(text, code) == expected


@pytest.mark.parametrize("text,code,message", [
    ("", 3, "0 result lines"),
    (FINISH, 3, "0 result lines"),
    ("march code=3 pass=1 fail_addr=0 cycles=161\nmarch code=3 pass=1 fail_addr=0 cycles=161\n", 3, "2 result lines"),
    ("march code=4 pass=1 fail_addr=0 cycles=161\n", 3, "for code 4"),
    ("march code=3 pass=x fail_addr=0 cycles=161\n", 3, "unreadable"),
    ("march code=3 pass=2 fail_addr=0 cycles=161\n", 3, "unreadable"),
    ("march code=3 pass=0 fail_addr=16 cycles=161\n", 3, "unreadable"),
    ("march code=3 pass=0 fail_addr=x cycles=161\n", 3, "unreadable"),
    ("march code=3 pass=0 fail_addr=a cycles=161\n", 3, "unreadable"),
    ("march code=3 pass=1 fail_addr=0 cycles=0\n", 3, "unreadable"),
    ("march code=3 pass=1 fail_addr=0\n", 3, "unreadable"),
    ("march code=3 pass=1 fail_addr=0 cycles=161 errors=0\n", 3, "unreadable"),
    ("march code=3 fail_addr=0 pass=1 cycles=161\n", 3, "unreadable"),
])
def test_garbled_result_line(text, code, message):
    with pytest.raises(TrimError, match=message):
        production.parse(text, code)
