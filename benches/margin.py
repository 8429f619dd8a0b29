"""Read margin of one column with the control, delay line, decoders and 16 sense amplifiers on VREF.

Run by signoff once for each corner and mismatch sample. Prints margin0_mv and margin1_mv.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import measure, stimulus, waveform  # noqa: E402

# The split is taken as SE starts to rise, before the kickback dummies lift the bitline.
SENSE_SHARE = 0.1

READ_ONE, WRITTEN_ZERO, READ_ZERO, WRITTEN_ONE = 5, 6, 9, 10
CYCLES = [{"write": (WRITTEN_ZERO, [0] * 16), "read": READ_ONE},
          {"write": (WRITTEN_ONE, [1] * 16), "read": READ_ZERO}]
STORED = {row: 0 for row in range(16)} | {READ_ONE: 1, WRITTEN_ZERO: 1, READ_ZERO: 0, WRITTEN_ONE: 0}
# Bisection of the split from 0.1 V above to 0.4 V below the reference. The kickback dummies lift a floating
# bitline during evaluation, so the offset on the real bitline is large and negative (about -100 mV at tt and -200 mV at fs_hot).
TRIALS = 7
LOW_DROP, HIGH_RISE = 0.1, 0.4
TRIAL_NS = 2.8

# The one-column bench loads the wordlines and column controls with what the other 15 columns would add.
OTHER_COLUMNS = {"wwl": "25f", "rwl": "20f", "pre_b": "30f", "ntail_en": "40f"}


def rig():
    rows = range(16)
    words = lambda name, count=16: " ".join(f"{name}{i}" for i in range(count))
    lines = [
        f".include {ROOT}/spice/sawtail_column.spice",
        f".include {ROOT}/benches/supplies.spice",
        f".include {ROOT}/benches/trim_stimulus.spice",
        f"xctrl clk we re {words('waddr', 4)} {words('raddr', 4)} {words('d')}",
        f"+ done0 {' '.join(f'done{i}' for i in range(1, 16))}",
        f"+ wwlr rwlr wen wwlen ren pre_b ntail_en se_start {words('wa', 4)} {words('ra', 4)} {words('dl')} vdd 0 sawtail_ctrl",
        "xdelay se_start trim0 trim1 trim2 se vdd 0 sawtail_delay",
        f"xwdec {words('wa', 4)} wwlen {words('wwl')} wwlr vdd 0 sawtail_rowdec",
        f"xrdec {words('ra', 4)} ren {words('rwl')} rwlr vdd 0 sawtail_rowdec",
        "xwdrv dl0 wen wbl wblb vdd 0 sawtail_wdrv",
        f"xcol {words('rwl')} {words('wwl')} wbl wblb pre_b ntail_en se vref q0 done0 rbl 0 vdd 0 sawtail_column",
        "xnext0 q0 0 0 vbench vbench qnext0 sky130_fd_sc_hd__inv_2",
        "cwire0 q0 0 10f",
        "* sense amplifiers of the other columns, reading a 1",
        "vsrc_other src_other 0 {vdd}",
        "xdrive_other src_other 0 0 vbench vbench rbl_other sky130_fd_sc_hd__buf_2",
        "cother rbl_other 0 20f",
    ]
    for bit in range(1, 16):
        lines.append(f"xsa{bit} rbl_other vref se q{bit} done{bit} vdd 0 sawtail_sense")
    for name, load in OTHER_COLUMNS.items():
        for net in [f"{name}{row}" for row in rows] if name in ("wwl", "rwl") else [name]:
            lines.append(f"cload_{net} {net} 0 {load}")
    lines += stimulus.sources(CYCLES, 0.45)
    for row in rows:
        value = STORED[row]
        lines.append(f".ic v(xcol.xr{row}.q)={{{'vdd' if value else '0'}}} v(xcol.xr{row}.qb)={{{'0' if value else 'vdd'}}}")
    lines.append(".ic v(xcol.xsa.hold)=0 v(xcol.xsa.holdb)={vdd} v(vref)={vdd-vref_drop} v(rbl)={vdd}")
    lines.append(".save v(se) v(rbl) v(vref) v(q0)")
    return lines


def control(vdd):
    """Both reads at the nominal reference, then a bisection of the reference in the read of the 1.

    The steps are unrolled so that each writes its own rawfile, and every step runs in this one ngspice process,
    so that the mismatch sample is the same in all of them.
    """
    first_stop = stimulus.edge_time(1) + TRIAL_NS
    trial_stop = stimulus.edge_time(0) + TRIAL_NS
    decided_at = (trial_stop - 0.05) * 1e-9
    # The bounds live in the const plot, since every tran makes a new current plot. Each step sets the reference
    # through vref_drop and a reset, so that VREF also starts at its new value instead of charging the MIM
    # capacitor through the source resistance during the read.
    lines = [".control", "set num_threads=1", "setplot const",
             f"let one = {LOW_DROP:.4f}", f"let zero = {-HIGH_RISE:.4f}",
             f"tran 0.1n {trial_stop:.3f}n uic", "write one.raw",
             f"tran 0.1n {first_stop:.3f}n uic", "write reads.raw"]
    for trial in range(TRIALS):
        lines += ["let middle = (const.one + const.zero) / 2",
                  "alterparam vref_drop = $&middle",
                  "reset",
                  f"tran 0.1n {trial_stop:.3f}n uic",
                  f"write offset{trial}.raw",
                  f"meas tran decided find v(q0) at={decided_at:.4e}",
                  "let middle = (const.one + const.zero) / 2",
                  f"if decided > {vdd / 2:.4f}", "let const.one = middle", "else", "let const.zero = middle", "end"]
    # a last read of the 1 at the nominal reference, which must repeat the first one exactly
    lines += ["alterparam vref_drop = 0.2", "reset", f"tran 0.1n {trial_stop:.3f}n uic", "write repeat.raw"]
    return lines + [".endc"]


def simulate(vdd):
    header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    deck = ["* margin bench", f".include {header}", f".include {netlist}", *rig(), *control(vdd), ".end"]
    Path(folder, "margin.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    Path(folder, "margin.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted|failed", log):
        raise RuntimeError("ngspice failed: see margin.log")
    return Path(folder)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    first, second = stimulus.edge_time(0) * 1e-9, stimulus.edge_time(1) * 1e-9
    folder = simulate(vdd)

    # Both reads at the nominal reference. The 1 is taken from a run as long as the bisection steps, because the
    # split moves by about 2 mV with the simulator's time steps when the run is longer.
    table = waveform.read(folder / "one.raw")
    split_one = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, SENSE_SHARE)
    table = waveform.read(folder / "reads.raw")
    split_zero = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, second, SENSE_SHARE)

    # The reset between steps must keep the mismatch sample, so the nominal read of the 1 must come back.
    table = waveform.read(folder / "repeat.raw")
    repeat = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, SENSE_SHARE)
    if abs(repeat - split_one) > 1e-4:
        raise RuntimeError(f"the repeated read of the 1 split {repeat * 1e3:.2f} mV, not {split_one * 1e3:.2f} mV")

    # offset from the bisection steps
    trials = []
    for trial in range(TRIALS):
        table = waveform.read(folder / f"offset{trial}.raw")
        split = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, SENSE_SHARE)
        one = measure.value_at(table.time, table["v(q0)"], table.time[-1]) > vdd / 2
        trials.append((split, one))
        print(f"trial {trial}: split {split * 1e3:.2f} mV, decided {int(one)}")
    offset = measure.offset(trials)
    margin0, margin1 = measure.margins(split_zero, split_one, offset)
    print(f"split0_mv = {split_zero * 1e3:.3f}")
    print(f"split1_mv = {split_one * 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"margin0_mv = {margin0 * 1e3:.3f}")
    print(f"margin1_mv = {margin1 * 1e3:.3f}")


if __name__ == "__main__":
    main()
