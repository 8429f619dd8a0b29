import math
import tomllib
from pathlib import Path

import pytest

from sawtail import crossings
from sawtail.crossings import Bench, Crossing, CrossingError, Run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CROSSING = {crossing.name: crossing for crossing in crossings.CROSSINGS}
PATTERN = next(bench for bench in crossings.BENCHES if bench.name == "pattern")


def row(**entry):
    return {"name": "checked", "figure": "pattern.errors"} | entry


EXTRACTED = """.subckt sawtail_column rbl vvss vdd vss
m1 rbl x1_q vvss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
c1 rbl vss 1.2f
.ends
"""
SCHEMATIC = """.subckt sawtail_column rbl vvss vdd vss
xr0 rbl vvss vdd vss sawtail_cell
.ends
"""


def fake_run(tmp_path, monkeypatch, case, log=None, bench=PATTERN, corner="ss_cold", cells=EXTRACTED):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    run = Run(bench, CROSSING["ss_hot"], "signoff/sawtail.toml", corner, (("temp", 85),))
    run.output = (CASES / case).read_text()
    if log:
        folder = run.out / "spec" / bench.name / "ss_cold_temp_85.0"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / log).read_text())
        (folder / "cells.spice").write_text(cells)
    return run


# which crossings a locked corner can reach with --at
@pytest.mark.parametrize("config", ["signoff/sawtail.toml", "signoff/sawtail_column.toml"])
def test_vdd_and_temp_crossings_move_a_locked_corner(config):
    configuration = crossings.load(config)
    bases = {name: crossings.locked_base(crossing, configuration) for name, crossing in CROSSING.items()}
    assert bases["ss_hot"]["name"] == "ss_cold"
    assert bases["ff_cold"]["name"] == "ff_hot"
    assert bases["ff_hot_low"]["name"] == "ff_hot"
    assert bases["ss_cold_rc_low"] is None
    assert bases["ff_hot_rc_high"] is None


def test_crossings_cover_the_ranges():
    seen = {(crossing.process, crossing.vdd, crossing.temp, crossing.res) for crossing in crossings.CROSSINGS}
    assert seen == {("ss", 1.62, 85, "high"), ("ff", 1.98, -40, "low"), ("ff", 1.62, 85, "low"),
                    ("ss", 1.62, -40, "low"), ("ff", 1.98, 85, "high")}


def test_at_changes_only_what_differs(monkeypatch):
    monkeypatch.setattr(crossings, "scratch", lambda configuration, apart: "build/crossings/config/sawtail.toml")
    monkeypatch.setattr(crossings, "validate", lambda path, environment: None)
    configurations = {"signoff/sawtail.toml": crossings.load("signoff/sawtail.toml")}
    runs = crossings.plan([PATTERN], crossings.CROSSINGS, configurations, ["pattern"], list(CROSSING), {})
    words = {run.crossing.name: run.arguments for run in runs}
    assert words["ss_hot"][-2:] == ["--at", "temp=85"]
    assert words["ff_hot_low"][-2:] == ["--at", "vdd=1.62"]
    assert "--at" not in words["ff_hot_rc_high"]
    assert words["ff_hot_rc_high"][2] == "build/crossings/config/sawtail.toml"
    assert all(run.arguments.count("-j") == 1 and "--samples" in run.arguments for run in runs)


def test_bench_missing_from_the_configuration_is_not_run(monkeypatch):
    monkeypatch.setattr(crossings, "scratch", lambda configuration, apart: "scratch.toml")
    monkeypatch.setattr(crossings, "validate", lambda path, environment: None)
    absent = Bench("absent", "signoff/sawtail.toml", "nothing", ("x",))
    configurations = {"signoff/sawtail.toml": crossings.load("signoff/sawtail.toml")}
    runs = crossings.plan([absent], crossings.CROSSINGS[:1], configurations, ["absent"], ["ss_hot"], {})
    outcome = crossings.assess(runs[0], [])
    assert outcome.status == "not run" and not outcome.met


# scratch configurations
@pytest.mark.parametrize("config", ["signoff/sawtail.toml", "signoff/sawtail_column.toml",
                                    "signoff/sawtail.limits.toml"])
def test_toml_reads_back(config):
    data = tomllib.loads((ROOT / config).read_text())
    assert tomllib.loads(crossings.toml_text(data, "# heading")) == data


def test_corner_entry_names_passives_only_when_moved():
    assert "res" not in Crossing("plain", "ss", 1.62, 85, "typ", "typ", "").corner()
    assert CROSSING["ss_cold_rc_low"].corner() | {} == {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.62,
                                                         "temp": -40, "res": "low", "cap": "low"}


# verdicts, as signoff printed them
def test_rows_take_signoffs_verdict(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    outcome = crossings.assess(run, [row(name="access", figure="pattern.access_ns", max=3.5)])
    assert outcome.met and outcome.verdicts[0].text.startswith("2.61 ns")


def test_row_that_signoff_did_not_judge_fails(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    outcome = crossings.assess(run, [row(name="unknown_row", max=0)])
    assert outcome.status == "FAILED" and not outcome.verdicts[0].met


def test_missed_row_fails(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    run.output = run.output.replace("row access, met:", "row access, missed:")
    outcome = crossings.assess(run, [row(name="access", figure="pattern.access_ns", max=3.5)])
    assert outcome.status == "FAILED"


def test_missed_stretch_row_does_not_fail_the_run(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    rows = [row(name="checkerboard", max=0), row(name="access_stretch", figure="pattern.access_ns", max=2.5, stretch=True)]
    outcome = crossings.assess(run, rows)
    assert outcome.met
    assert [verdict.met for verdict in outcome.verdicts] == [True, False]


# signoff's output and the bench's log
def test_figures_come_from_the_log(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    figures, _ = crossings.run_figures(run)
    assert figures["access_ns"] == [2.61] and figures["errors"] == [0.0]


def test_fault_is_a_failed_run(tmp_path, monkeypatch):
    bench = next(bench for bench in crossings.BENCHES if bench.name == "leakage")
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_fault.txt", bench=bench, corner="ss_cold_rc_low")
    outcome = crossings.assess(run, [row(figure="leakage.ratio", min=3)])
    assert outcome.status == "run failed"
    assert "exited with status 1" in outcome.problems[0]


def test_missing_result_line_is_a_failed_run(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log", corner="ff_hot")
    assert crossings.assess(run, []).status == "run failed"


def test_row_figure_missing_from_the_log_fails(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    outcome = crossings.assess(run, [row(name="power", figure="pattern.average_mw", max=2.5)])
    assert outcome.status == "FAILED"
    assert "average_mw not printed" in outcome.problems


def test_schematic_column_fails(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log", cells=SCHEMATIC)
    outcome = crossings.assess(run, [row(name="checkerboard", max=0)])
    assert outcome.status == "FAILED" and outcome.column == "schematic"


def test_column_flag_of_the_bench_is_checked(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    for log in run.out.glob("spec/*/*/command.log"):
        log.write_text(log.read_text().replace("column_extracted = 1", "column_extracted = 0"))
    run.output = run.output.replace("column_extracted=1", "column_extracted=0")
    assert crossings.assess(run, [row(name="checkerboard", max=0)]).status == "FAILED"


def test_extracted_column_passes(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    outcome = crossings.assess(run, [row(name="checkerboard", max=0)])
    assert outcome.met and outcome.column == "extracted"


def test_summary_cut_short_still_reads():
    text, _ = crossings.summary((CASES / "crossings_sim_truncated.txt").read_text(), "trim", "ss_cold")
    figures = crossings.summary_figures(text)
    assert figures["committed_code"] == "3" and "table_mismatch" not in figures


def test_changes_during_the_run_are_named():
    before = ("3bb229e", (("trim/codes.csv", 1, 200),), (("build/gds/sawtail_column.gds", 5, 10),))
    after = ("80515f6", (("spice/sawtail_rowdec.spice", 7, 300),), (("build/gds/sawtail_column.gds", 5, 10),))
    words = crossings.changed(before, after)
    assert words[0] == "HEAD moved from 3bb229e to 80515f6"
    assert "trim/codes.csv committed or restored" in words
    assert any(word.startswith("spice/sawtail_rowdec.spice written at") for word in words)
    assert not any("sawtail_column.gds" in word for word in words)
    assert crossings.changed(before, before) == []


def test_row_over_samples_is_not_judged_and_fails_nothing(tmp_path, monkeypatch):
    run = fake_run(tmp_path, monkeypatch, "crossings_sim_met.txt", "crossings_command_met.log")
    outcome = crossings.assess(run, [row(name="read_margin_0", figure="pattern.errors", min=60, samples=20)])
    assert outcome.met and not outcome.verdicts[0].judged
    assert "not judged" in crossings._cell(outcome)[1]


def test_scratch_holds_every_row_at_the_crossings(tmp_path, monkeypatch):
    configuration = crossings.load("signoff/sawtail.toml")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "SCRATCH", tmp_path / "config")
    apart = [CROSSING["ss_cold_rc_low"], CROSSING["ff_hot_rc_high"]]
    path = crossings.scratch(configuration, apart)
    own = tomllib.loads((tmp_path / path).read_text())
    limits = tomllib.loads((tmp_path / "config" / "sawtail.limits.toml").read_text())
    rows = {entry["name"]: entry for entry in limits["spec"] + own["spec"]}
    for entry in configuration.rows:
        processes = {corner["process"] for corner in configuration.corners
                     if corner["name"] in entry.get("corners", [corner["name"]])}
        expected = [crossing.name for crossing in apart if crossing.process in processes]
        assert rows.get(entry["name"], {}).get("corners", []) == expected, entry["name"]
    assert rows["checkerboard"]["corners"] == ["ss_cold_rc_low", "ff_hot_rc_high"]
    assert rows["read_margin_0_duty55"]["corners"] == ["ss_cold_rc_low"]
    assert "function_tt" not in rows
    assert "fault" not in own


def test_row_held_at_named_corners_follows_their_process():
    corners = crossings.load("signoff/sawtail.toml").corners
    slow = row(corners=["ss_cold"])
    assert crossings.held_at(slow, CROSSING["ss_hot"], corners)
    assert crossings.held_at(slow, CROSSING["ss_cold_rc_low"], corners)
    assert not crossings.held_at(slow, CROSSING["ff_cold"], corners)
    assert crossings.held_at(row(), CROSSING["ff_cold"], corners)
    assert not crossings.held_at(row(corners=["tt"]), CROSSING["ss_hot"], corners)


def test_margin_rows_at_a_fast_crossing_leave_out_the_slow_duty_rows():
    configurations = {"signoff/sawtail.toml": crossings.load("signoff/sawtail.toml")}
    fast = {entry["name"] for entry in crossings.rows_of(SAMPLED, configurations, CROSSING["ff_hot_rc_high"])}
    slow = {entry["name"] for entry in crossings.rows_of(SAMPLED, configurations, CROSSING["ss_cold_rc_low"])}
    assert {"read_margin_0", "read_margin_1"} <= fast
    assert "read_margin_0_duty50" not in fast and "read_margin_0_duty55" not in fast
    assert slow - fast == {f"{name}_duty{duty}" for duty in (50, 55)
                           for name in ("read_margin_0", "read_address_lead", "write_address_lead")}


# the margin bench over its mismatch samples at the crossings of the passives
SAMPLED = next(bench for bench in crossings.BENCHES if bench.samples)
MARGIN_ROWS = [row(name="read_margin_0", figure="margin.margin0_mv", min=60, samples=20, statistic="3sigma"),
               row(name="read_margin_1", figure="margin.margin1_mv", min=60, samples=20, statistic="3sigma")]


def sampled_run(tmp_path, monkeypatch, samples=20, cells=EXTRACTED):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    run = Run(SAMPLED, CROSSING["ss_cold_rc_low"], "build/crossings/config/sawtail.toml", "ss_cold_rc_low")
    run.output = (CASES / "crossings_sim_samples.txt").read_text()
    for sample in range(1, samples + 1):
        folder = run.out / "spec" / "margin" / f"ss_cold_rc_low_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    return run


def test_sampled_margin_runs_only_at_the_passives_crossings(monkeypatch):
    monkeypatch.setattr(crossings, "validate", lambda *_: None)
    configurations = {"signoff/sawtail.toml": crossings.load("signoff/sawtail.toml")}
    runs = crossings.plan([SAMPLED], crossings.CROSSINGS, configurations, ["margin"],
                          [crossing.name for crossing in crossings.CROSSINGS], {})
    assert sorted(run.crossing.name for run in runs) == ["ff_hot_rc_high", "ss_cold_rc_low"]
    assert all(run.arguments[run.arguments.index("--samples") + 1] == "20" for run in runs)
    assert all(run.label.endswith("-samples") for run in runs)


def test_sampled_rows_take_signoffs_verdict(tmp_path, monkeypatch):
    outcome = crossings.assess(sampled_run(tmp_path, monkeypatch), MARGIN_ROWS)
    assert outcome.met and all(verdict.judged for verdict in outcome.verdicts)
    assert outcome.verdicts[0].text.startswith("354.4636 mV")
    assert outcome.figures["offset_mv"] == "-27.602 to 41.764, sigma 16.6"


def test_sampled_missed_row_fails(tmp_path, monkeypatch):
    run = sampled_run(tmp_path, monkeypatch)
    run.output = run.output.replace("row read_margin_1, met", "row read_margin_1, missed")
    assert crossings.assess(run, MARGIN_ROWS).status == "FAILED"


def test_sampled_run_missing_a_sample_fails(tmp_path, monkeypatch):
    assert crossings.assess(sampled_run(tmp_path, monkeypatch, samples=19), MARGIN_ROWS).status == "run failed"


def test_sampled_garbled_summary_fails(tmp_path, monkeypatch):
    run = sampled_run(tmp_path, monkeypatch)
    run.output = run.output.replace("offset_mv=-27.602..41.764(sigma 16.6)", "offset_mv=(sigma")
    assert crossings.assess(run, MARGIN_ROWS).status == "run failed"


def test_sampled_schematic_column_fails(tmp_path, monkeypatch):
    outcome = crossings.assess(sampled_run(tmp_path, monkeypatch, cells=SCHEMATIC), MARGIN_ROWS)
    assert outcome.status == "FAILED"
