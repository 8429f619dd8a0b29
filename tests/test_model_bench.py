import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def runs_with(monkeypatch, passing):
    """The codes simulated, batch by batch, when the transistor read passes exactly the codes in passing."""
    batches = []
    monkeypatch.setattr(model_bench.blocks, "simulate", lambda corner, name, lines, timeout: None)
    monkeypatch.setattr(model_bench, "transistor_deck", lambda corner, codes: batches.append(list(codes)))
    monkeypatch.setattr(model_bench, "transistor_read", lambda corner, code: (code in passing, 1e-9))
    results = model_bench.transistor_runs(None, 5)
    return batches, results


def test_code_7_passing_skips_the_codes_between(monkeypatch):
    batches, results = runs_with(monkeypatch, set(range(8)))
    assert batches == [[7, 5]]
    assert model_bench.fastest({code: ok for code, (ok, _) in results.items()}) == 7


def test_code_7_failing_runs_the_codes_between(monkeypatch):
    batches, results = runs_with(monkeypatch, {0, 1, 2, 3, 4, 5})
    assert batches == [[7, 5], [6]]
    assert model_bench.fastest({code: ok for code, (ok, _) in results.items()}) == 5


def test_nothing_passing_runs_every_code(monkeypatch):
    batches, results = runs_with(monkeypatch, {2})
    assert batches == [[7, 5], [6], [4, 3, 2, 1, 0]]
    assert model_bench.fastest({code: ok for code, (ok, _) in results.items()}) == 2


@pytest.mark.parametrize("passing", [{6}, {7, 6}])
def test_fastest_is_the_highest_passing_code(monkeypatch, passing):
    _, results = runs_with(monkeypatch, passing)
    assert model_bench.fastest({code: ok for code, (ok, _) in results.items()}) == max(passing)
