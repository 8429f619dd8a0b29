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
# Only bit 0 has a column here; the data of the other bits stays low.
CYCLES = [{"write": (WRITTEN_ZERO, [0] * 16), "read": READ_ONE},
          {"write": (WRITTEN_ONE, [1] + [0] * 15), "read": READ_ZERO}]
STORED = {row: 0 for row in range(16)} | {READ_ONE: 1, WRITTEN_ZERO: 1, READ_ZERO: 0, WRITTEN_ONE: 0}

# SE has fallen by 3.5 ns after the edge at every corner (3.17 ns at ss_cold, the latest), so every read is over
# by then; a run stops earlier, once DONE is high.
READ_NS = 3.5
# The largest time step of every run. With 0.1 ns the decision threshold of a sample moved by 9 mV, since the
# simulator took too few steps while the latch regenerated; every step from 0.05 down to 0.005 ns gave decisions
# consistent with one threshold (tt, sample 1). The reads use the same step, so that their splits compare with
# those of the trials.
MAX_STEP_NS = 0.05

# Bisection of the reference from 0.15 V below to 0.15 V above the precharged bitline, in 6 steps of the read of
# the 1, leaves a gap of 4.7 mV around the offset.
TRIALS = 6
SPAN = 0.15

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
        "* the decoupling of VREF and its wire, as in the macro's top level",
        "xvref_decap vref 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=20",
        "cvref vref 0 20f",
        "* VREF is charged to its source's level in the first 1.5 ns, before the first edge, as a user's",
        "* reference would be; the switch is open for the rest of the run",
        "vcharge charge 0 pwl(0 1 1.5n 1 1.55n 0)",
        "scharge vref_source vref charge 0 charge_switch",
        ".model charge_switch sw vt=0.5 vh=0 ron=1 roff=1e15",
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
    # The runs start from these initial conditions, since the operating point with 16 cells held by .ic takes up
    # to 700 iterations at sf_cold; the logic settles in the 2 ns before the first rising edge.
    for row in rows:
        value = STORED[row]
        lines.append(f".ic v(xcol.xr{row}.q)={{{'vdd' if value else '0'}}} v(xcol.xr{row}.qb)={{{'0' if value else 'vdd'}}}")
    lines.append(".ic v(xcol.xsa.hold)=0 v(xcol.xsa.holdb)={vdd}")
    for bit in range(1, 16):
        lines.append(f".ic v(xsa{bit}.hold)={{vdd}} v(xsa{bit}.holdb)=0")
    lines.append(".ic v(vref)={vdd-vref_drop} v(rbl)={vdd}")
    lines.append(".save v(se) v(rbl) v(vref) v(q0) v(done0) v(xcol.xsa.seta_b) v(xcol.xsa.setb_b)")
    return lines


def control(vdd):
    """Both reads at the nominal reference, then a bisection of the reference in the read of the 1.

    Every run is a new transient in this one ngspice process, so the mismatch sample stays the same. A step
    changes the reference source with alter, and the switch across the source resistance starts VREF at the new
    level. The bounds live in the const plot, since every run makes a new current plot.
    """
    step = f"0.1n {{stop:.3f}}n 0 {MAX_STEP_NS}n uic"
    done = f"v(done0) > {0.9 * vdd:.4f}"
    lines = [".control", "set num_threads=1",
             # both reads, until the column reports the decision of the second
             f"stop when time > {(stimulus.edge_time(1) + 0.3) * 1e-9:.4e} when {done}",
             f"tran {step.format(stop=stimulus.edge_time(1) + READ_NS)}", "write reads.raw", "delete all",
             # from here on a run ends as soon as the column reports the decision of the first read; DONE may
             # flicker while the logic settles from the initial conditions
             f"stop when time > {stimulus.edge_time(0) * 1e-9:.4e} when {done}",
             "setplot const", f"let one = {vdd - SPAN:.4f}", f"let zero = {vdd + SPAN:.4f}"]
    for trial in range(TRIALS):
        lines += ["let middle = (const.one + const.zero) / 2",
                  "alter vref_source dc = $&middle",
                  f"tran {step.format(stop=stimulus.edge_time(0) + READ_NS)}",
                  f"write offset{trial}.raw",
                  "let last = length(time) - 1",
                  # an amplifier still undecided when its read ended counts as a zero here
                  "let decided = v(xcol.xsa.setb_b)[last] - v(xcol.xsa.seta_b)[last]",
                  "let middle = (const.one + const.zero) / 2",
                  "if decided > 0", "let const.one = middle", "else", "let const.zero = middle", "end"]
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

    # both reads at the nominal reference
    table = waveform.read(folder / "reads.raw")
    split_one = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, SENSE_SHARE)
    split_zero = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, second, SENSE_SHARE)

    # offset from the bisection steps
    trials = []
    for trial in range(TRIALS):
        table = waveform.read(folder / f"offset{trial}.raw")
        split = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, SENSE_SHARE)
        decision = measure.latch_decision(table["v(xcol.xsa.setb_b)"], table["v(xcol.xsa.seta_b)"], vdd)
        trials.append((split, decision))
        shown = "undecided when the read ended" if decision is None else f"decided {int(decision)}"
        print(f"trial {trial}: split {split * 1e3:.2f} mV, {shown}, stopped at {table.time[-1] * 1e9:.3f} ns")
    offset = measure.offset(trials)
    margin0, margin1 = measure.margins(split_zero, split_one, offset)
    print(f"split0_mv = {split_zero * 1e3:.3f}")
    print(f"split1_mv = {split_one * 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"margin0_mv = {margin0 * 1e3:.3f}")
    print(f"margin1_mv = {margin1 * 1e3:.3f}")


if __name__ == "__main__":
    main()
