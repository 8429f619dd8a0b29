import math
from pathlib import Path

import numpy as np
import pytest

import rawfile
from sawtail import blocks
from sawtail.waveform import Table

VDD = 1.8
STEP = 1e-12
TIME = np.arange(0, 4e-9, STEP)
CASES = Path(__file__).resolve().parent / "cases"


def ramp(start, level_from, level_to, edge=40e-12):
    share = np.clip((TIME - start) / edge, 0, 1)
    return level_from + (level_to - level_from) * share


def corner(folder=Path(".")):
    return blocks.Corner(Path(folder), "header.spice", "cells.spice", VDD, "tt", "extracted")


def discharge(start, slope):
    """Straight from VDD at start down to 40% of VDD, then flattening out as the read stack leaves saturation."""
    line = VDD - slope * np.clip(TIME - start, 0, None)
    knee = 0.4 * VDD
    return np.where(line > knee, line, knee * np.exp((line - knee) / knee))


def test_discharge_fit_finds_slope_and_start():
    slope, start = blocks.fit_discharge(TIME, discharge(1.2e-9, 2.5e9), VDD, 1.0e-9)
    assert slope == pytest.approx(2.5e9, rel=0.01)
    assert start == pytest.approx(1.2e-9, abs=2e-12)


def test_discharge_fit_ignores_what_comes_before_start():
    # a dip before the wordline rises must not enter the fit
    bitline = discharge(2.0e-9, 1.0e9) - 0.5 * VDD * ((TIME > 0.5e-9) & (TIME < 0.6e-9))
    slope, start = blocks.fit_discharge(TIME, bitline, VDD, 1.0e-9)
    assert slope == pytest.approx(1.0e9, rel=0.01)
    assert start == pytest.approx(2.0e-9, abs=2e-12)


def test_discharge_fit_refuses_a_rising_bitline():
    with pytest.raises(ValueError):
        blocks.fit_discharge(TIME, VDD - discharge(1.2e-9, 2.5e9), VDD, 1.0e-9)


def test_regeneration_fit_recovers_its_constants():
    reference, decide, tau = 0.2, 0.5e-9, 50e-12
    overdrives = [0.2, -0.2, 0.02, -0.02, 0.005]
    times = [decide + tau * math.log(reference / abs(drive)) for drive in overdrives]
    found_decide, found_tau, found_reference = blocks.fit_regeneration(overdrives, times)
    assert found_reference == pytest.approx(0.2)
    assert found_decide == pytest.approx(decide, abs=1e-15)
    assert found_tau == pytest.approx(tau, rel=1e-9)


def test_regeneration_fit_refuses_a_decision_faster_near_the_offset():
    with pytest.raises(blocks.BlockError):
        blocks.fit_regeneration([0.2, 0.02], [0.6e-9, 0.5e-9])


def test_regeneration_fit_needs_two_overdrives():
    with pytest.raises(blocks.BlockError):
        blocks.fit_regeneration([0.2, -0.2], [0.5e-9, 0.5e-9])


def test_settled_current_is_the_late_mean():
    time = np.linspace(0, 4e-6, 201)
    assert blocks.settled_current(time, np.full_like(time, -3e-12)) == pytest.approx(3e-12)


def test_current_still_moving_is_not_settled():
    time = np.linspace(0, 4e-6, 201)
    assert blocks.settled_current(time, 1e-12 * (1 + time / 4e-6)) is None


def test_current_under_the_floor_is_not_resolved():
    time = np.linspace(0, 4e-6, 201)
    assert blocks.settled_current(time, np.full_like(time, 3e-21)) is None


def test_decision_and_output_times():
    # SE at 1.0 ns (its 10% sense point), SETA_B falls at 1.5 ns for a 1 and Q rises at 1.8 ns (both at 50%)
    names = ["time", "v(se)", "v(xcol.xsa_setb_b)", "v(xcol.xsa_seta_b)", "v(q)"]
    signals = [ramp(0.996e-9, 0, VDD), np.full_like(TIME, VDD), ramp(1.48e-9, VDD, 0), ramp(1.78e-9, 0, VDD)]
    waves = Table(names, np.column_stack([TIME, *signals]))
    decided, output = blocks.decision_times(corner(), waves)
    assert decided == pytest.approx(0.5e-9, abs=1e-12)
    assert output == pytest.approx(0.3e-9, abs=1e-12)


def test_delays_from_raw_files(tmp_path):
    # code k switches SE (1.0 - 0.1 k) ns after IN (IN at 50%, SE at its 10% sense point), so every step is 100 ps
    for code in range(8):
        rawfile.write(tmp_path / f"delay{code}.raw", TIME,
                      {"v(in)": ramp(0.48e-9, 0, VDD), "v(se)": ramp(1.496e-9 - code * 0.1e-9, 0, VDD)})
    delays = blocks.delay_figures(corner(tmp_path))
    for code in range(8):
        assert delays[code] == pytest.approx(1.0e-9 - code * 0.1e-9, abs=1e-12)


def test_delay_without_a_rising_output_fails(tmp_path):
    for code in range(8):
        rawfile.write(tmp_path / f"delay{code}.raw", TIME,
                      {"v(in)": ramp(0.48e-9, 0, VDD), "v(se)": ramp(1.48e-9, VDD, 0)})
    with pytest.raises(ValueError):
        blocks.delay_figures(corner(tmp_path))


def instances(lines, cell):
    return [line.split() for line in lines if line.split() and line.split()[-1] == cell]


def test_delay_deck_starts_the_line_from_a_replica_row():
    lines = blocks.delay_deck(corner())
    (delay,) = instances(lines, "sawtail_delay")
    (decoder,) = instances(lines, "sawtail_rowdec")
    # the decoder's WLR port comes after its 4 addresses, enable, SLEEP and 16 wordlines
    assert decoder[1 + 4 + 2 + 16] == delay[1] == "in"
    assert not [line for line in lines if line.split()[:1] and line[0] in "vVeEbB" and " in " in f" {line} "]


def test_sense_deck_enables_the_replica_apart_from_the_wordline():
    # the edge bisection moves REN, so the delay line must not follow it
    lines = blocks.sense_deck(corner(), "sense", 0)
    (delay,) = instances(lines, "sawtail_delay")
    decoders = {words[1 + 4 + 2 + 16]: words[1 + 4] for words in instances(lines, "sawtail_rowdec")}
    assert decoders[delay[1]] != "ren"


def test_parameter_file_round_trip(tmp_path):
    values = blocks.read_params(CASES / "model_params.txt")
    path = tmp_path / "model.params"
    blocks.write_params(path, values, ["test corner"], {"standby_off_a": "a bound"})
    assert blocks.read_params(path) == values
    assert "# a bound\nstandby_off_a 1e-12\n" in path.read_text()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("offset_v 0.003\n", ""),
    lambda text: text + "offset_v 0.003\n",
    lambda text: text + "offset_mv 3\n",
    lambda text: text.replace("hold_ns 0.2", "hold_ns 0.2x"),
    lambda text: text.replace("hold_ns 0.2", "hold_ns"),
    lambda text: text.replace("hold_ns 0.2", "hold_ns 0.2 0.3"),
])
def test_parameter_file_refuses_bad_lines(tmp_path, change):
    path = tmp_path / "model.params"
    path.write_text(change((CASES / "model_params.txt").read_text()))
    with pytest.raises(ValueError):
        blocks.read_params(path)


def test_parameter_writer_refuses_a_missing_name(tmp_path):
    values = blocks.read_params(CASES / "model_params.txt")
    del values["decide_ns"]
    with pytest.raises(ValueError):
        blocks.write_params(tmp_path / "model.params", values)


def test_equations_of_a_read():
    values = blocks.read_params(CASES / "model_params.txt")
    # code 0: SE at 1.4 ns, the bitline at 1.8 - 1.0 * (1.4 - 0.6 - 0.05) = 1.05 V against VREF at 1.6 V
    assert blocks.bitline_zero(values, 1.4) == pytest.approx(1.05)
    assert blocks.margin_zero(values, 0, 1.6) == pytest.approx(0.003 + 0.55)
    overdrive = 0.553
    assert blocks.read(values, 0, 1.6, 0) == pytest.approx(1.4 + 0.1 + 0.02 * math.log(0.1 / overdrive) + 0.35)
    # code 7: SE at 0.7 ns leaves the bitline at 1.75 V, above VREF, so the 0 is misread
    assert blocks.read(values, 7, 1.6, 0) is None
    assert blocks.margin_zero(values, 7, 1.6) < 0


def test_standby_deck_drives_sleep_in_its_mode_only():
    for asleep, level in ((False, "0"), (True, "{vdd}")):
        lines = blocks.standby_deck(corner(), asleep)
        (control,) = [line.split() for line in lines if line.startswith("xctrl ")]
        assert control[4] == "sleep"
        (source,) = [line for line in lines if line.startswith("vsrc_sleep ")]
        assert source.split()[-1] == level
        for cell in ("sawtail_rowdec", "sawtail_delay"):
            assert all("asleep" in words for words in instances(lines, cell))


@pytest.mark.parametrize("line,fails", [("Warning: source stepping failed", False),
                                        ("Warning: Dynamic gmin stepping failed", False),
                                        ("Transient op failed", True),
                                        ("doAnalyses: TRAN:  Timestep too small", True)])
def test_stepping_warnings_alone_do_not_void_a_run(line, fails):
    assert bool(blocks.FAILED.search(f"Note: Starting source stepping\n{line}\n")) == fails



def sleep_waves(tmp_path, drift=0.0):
    """A sleep deck's supplies: 0.1 nA each, the write driver's rising by drift over the run."""
    time = np.linspace(0, 4e-6, 401)
    currents = {f"i(vsupply_{block})": np.full_like(time, 1e-10) for block in blocks.STANDBY_BLOCKS}
    currents["i(vsupply_wdrv)"] = 1e-10 * (1 + drift * time / time[-1])
    rawfile.write(tmp_path / "sleep.raw", time, currents)
    return corner(tmp_path)


def test_sleep_currents_count_every_copy(tmp_path):
    supplies = blocks.sleep_figures(sleep_waves(tmp_path))
    assert supplies["ctrl"] == pytest.approx(1e-10)
    assert supplies["wdrv"] == pytest.approx(16e-10)
    assert supplies["column"] == pytest.approx(16e-10)


def test_sleep_current_still_drifting_gives_no_figure(tmp_path):
    assert blocks.sleep_figures(sleep_waves(tmp_path, drift=0.5)) is None


def test_sleep_deck_without_a_supply_fails(tmp_path):
    time = np.linspace(0, 4e-6, 401)
    rawfile.write(tmp_path / "sleep.raw", time, {"i(vsupply_ctrl)": np.full_like(time, 1e-10)})
    with pytest.raises((KeyError, ValueError)):
        blocks.sleep_figures(corner(tmp_path))
