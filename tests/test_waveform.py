from pathlib import Path

import numpy as np
import pytest

import rawfile
from sawtail import waveform

CASES = Path(__file__).parent / "cases"


def test_reads_back_synthetic_rawfile(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = rawfile.write(tmp_path / "a.raw", time, {"v(clk)": time * 1e9, "i(vmacro)": -time})
    table = waveform.read(path)
    assert table.time[-1] == pytest.approx(1e-9)
    assert table["V(CLK)"][5] == pytest.approx(0.5)
    assert table["i(vmacro)"][10] == pytest.approx(-1e-9)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = waveform.read(rawfile.write(tmp_path / "a.raw", time, {"v(clk)": time}))
    with pytest.raises(KeyError):
        table["v(q0)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("name", ["truncated.raw", "ascii_values.raw", "no_counts.raw"])
def test_garbled_rawfile_fails(name):
    with pytest.raises(ValueError):
        waveform.read(CASES / name)


def test_short_data_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = rawfile.write(tmp_path / "a.raw", time, {"v(clk)": time}, points=12)
    with pytest.raises(ValueError):
        waveform.read(path)


def test_not_a_number_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    values = time.copy()
    values[3] = np.nan
    with pytest.raises(ValueError):
        waveform.read(rawfile.write(tmp_path / "a.raw", time, {"v(clk)": values}))


def test_time_running_backwards_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)[::-1]
    with pytest.raises(ValueError):
        waveform.read(rawfile.write(tmp_path / "a.raw", time, {"v(clk)": time}))
