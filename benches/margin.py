"""Read margin of one column with the control, delay line, decoders and 16 sense amplifiers on VREF.

Run by signoff once for each corner and mismatch sample. Prints margin0_mv and margin1_mv, and at the slow
process the read-0 margin and the address leads at 50 and 55% duty.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import deck, measure, netlist, rig, stimulus, waveform  # noqa: E402

READ_ONE, WRITTEN_ZERO, READ_ZERO, WRITTEN_ONE = 5, 6, 9, 10


def schedule(read_one, read_zero):
    """A read of a 1 beside a write of 0 into row 6, then a read of a 0 beside a write of 1 into row 10.

    Only bit 0 has a column here; the data of the other bits stays low.
    """
    return [{"write": (WRITTEN_ZERO, [0] * 16), "read": read_one},
            {"write": (WRITTEN_ONE, [1] + [0] * 15), "read": read_zero}]


CYCLES = schedule(READ_ONE, READ_ZERO)

# At the slow process the reads are repeated at the two longer clock-high phases that the datasheet allows, with
# row 1 read after row 0, where only A0 changes. There a read ends latest after the falling clock edge, so the next
# addresses have the least of the low phase to reach the row gates. The offset of the bisection below serves these
# reads too, since the bisection decides before the first falling edge at every duty.
DUTIES = (0.50, 0.55)
DUTY_PROCESSES = ("ss",)
DUTY_ONE, DUTY_ZERO = 0, 1
DUTY_CYCLES = schedule(DUTY_ONE, DUTY_ZERO)

STORED = {row: 0 for row in range(16)} | {READ_ONE: 1, WRITTEN_ZERO: 1, READ_ZERO: 0, WRITTEN_ONE: 0,
                                          DUTY_ONE: 1, DUTY_ZERO: 0}

# The logic settles from the initial conditions in 1 ns, half of what the macro benches give it, since every
# bisection step repeats that settling.
FIRST_EDGE_NS = 1.0

# SE has fallen by 3.5 ns after the edge at every corner (3.17 ns at ss_cold, the latest), so every read is over
# by then; a run stops earlier, once the column's latch or DONE reports the decision.
READ_NS = 3.5
# The largest time step of every run. With 0.1 ns the decision threshold of a sample moved by 9 mV, since the
# simulator took too few steps while the latch regenerated; every step from 0.05 down to 0.005 ns gave decisions
# consistent with one threshold (tt, sample 1). The reads use the same step, so that their splits compare with
# those of the trials.
MAX_STEP_NS = 0.05

# Bisection of the reference over 0.1 V of the read of the 1, in 4 steps, leaves a gap of 6.25 mV around the
# offset. A reference 30 mV above the precharge level gives a split of -22 to -10 mV (first trial of the earlier
# 0.2 V bisection, 20 samples at each corner, clean-clone CI run of 8726dce), so a reference 30 mV below it puts the
# middle of the range at a split of about +38 to +50 mV, and the splits tried run from about -12 to +100 mV. The
# offsets over the corners (means +25.6 to +49.6 mV, sigmas 4.6 to 7.5 mV, 20 samples each, same run) keep four
# sigma inside. An offset outside fails the sample, since every trial then decides alike. Each step costs about
# 4.4 CPU-seconds, most of a sample.
TRIALS = 4
SPAN = 0.05
CENTER = -0.03

# REF's hold is taken over a long read, the read of the 1 at code 2, three codes slower than the chosen code of every
# corner. Code 0 fires after the falling clock has ended the read in some samples at ss_cold. PRE_B's edge still
# lifts REF through the switch while it rises, so the window opens once PRE_B is within 2% of the supply. It closes
# as SE leaves ground, because SE's edge lifts REF and RBL alike (by about 5 mV each before the sense point at ff_hot),
# which is part of the sampling step and not of the hold. The hold must be met at ff_hot, where the switch leaks
# most, so only that corner spends the extra read on it.
HOLD_CODE = 2
HOLD_CORNERS = ("ff_hot",)
SETTLED_SHARE = 0.98
SE_START_SHARE = 0.02


def edge(cycle):
    return stimulus.edge_time(cycle, FIRST_EDGE_NS)


def latch(kind):
    return [f"v({netlist.node('xcol', f'xsa.{name}', kind)})" for name in ("setb_b", "seta_b")]


def sampled(kind):
    return f"v({netlist.node('xcol', 'xsa.ref', kind)})"


# the decoders' predecoded address lines, for how far each address leads its decoder's enable
PREDECODED = {decoder: [f"v({decoder}.{group}{index})" for group in ("low", "high") for index in range(4)]
              for decoder in ("xrdec", "xwdec")}


def saved(kind):
    """The vectors that the measurements read, for .save and for the save command after each delete all."""
    return (f"v(se) v(rbl) v(vref) v(pre_b) v(q0) v(done0) v(rwlr) v(ren) v(wwlen) v(rwl{READ_ZERO}) "
            f"v(rwl{DUTY_ZERO}) {sampled(kind)} " + " ".join(latch(kind) + PREDECODED["xrdec"] + PREDECODED["xwdec"]))


def nominal_reference(vdd):
    """VREF's source level as benches/supplies.spice sets it."""
    found = re.search(r"(?m)^\.param vref_drop=([0-9.]+)\s*$", (ROOT / "benches" / "supplies.spice").read_text())
    if not found:
        raise ValueError("benches/supplies.spice sets no vref_drop")
    return vdd - float(found[1])


def duty_name(duty):
    return f"duty{round(duty * 100)}"


def control(vdd, kind, code, hold, duties):
    """Both reads at the nominal reference, then a bisection of the reference in the read of the 1.

    Every run is a new transient in this one ngspice process, so the mismatch sample stays the same. A step
    changes the reference source with alter, and the switch across the source resistance starts VREF at the new
    level. The bounds live in the const plot, since every run makes a new current plot.
    """
    step = f"0.1n {{stop:.3f}}n 0 {MAX_STEP_NS}n uic"
    # delete all also drops the saved vectors, after which ngspice saves every node: a trial then wrote 6 MB and
    # took 6.5 s against 4.4 s (tt, sample 2, run with ngspice outside signoff), so the list follows each one
    cleared = ["delete all", f"save {saved(kind)}"]
    lines = [".control", "set num_threads=1",
             # both reads, until Q falls for the 0 of the second. The first read's DONE can still be high at the
             # second edge at ss_cold, so DONE cannot mark the second decision.
             f"stop when time > {(edge(1) + 0.2) * 1e-9:.4e} when v(q0) < {0.25 * vdd:.4f}",
             f"tran {step.format(stop=edge(1) + READ_NS)}", "write reads.raw", *taken(edge(1) + READ_NS), *cleared]
    if hold:
        # the read of the 1 at code 2, up to the sense point
        lines += [*alter_code(HOLD_CODE, vdd),
                  f"stop when time > {(edge(0) + 0.2) * 1e-9:.4e} when v(se) > {0.5 * vdd:.4f}",
                  f"tran {step.format(stop=edge(0) + READ_NS)}", "write hold.raw", *taken(edge(0) + READ_NS),
                  *cleared,
                  *alter_code(code, vdd)]
    # from here on a run ends as soon as one side of the column's latch has fallen in the first read; the latch
    # outputs may move while the logic settles from the initial conditions
    lines += [*[f"stop when time > {(edge(0) + 0.2) * 1e-9:.4e} when {side} < {0.25 * vdd:.4f}" for side in latch(kind)],
              "setplot const", f"let one = {vdd + CENTER - SPAN:.4f}", f"let zero = {vdd + CENTER + SPAN:.4f}"]
    for trial in range(TRIALS):
        lines += ["let middle = (const.one + const.zero) / 2",
                  "alter vref_source dc = $&middle",
                  f"tran {step.format(stop=edge(0) + READ_NS)}",
                  f"write offset{trial}.raw",
                  "let last = length(time) - 1",
                  # an amplifier still undecided when its read ended counts as a zero here
                  "let decided = {}[last] - {}[last]".format(*latch(kind)),
                  "let middle = (const.one + const.zero) / 2",
                  "if decided > 0", "let const.one = middle", "else", "let const.zero = middle", "end",
                  *taken(edge(0) + READ_NS)]

    # both reads again at the nominal reference, row 1 after row 0, at each longer clock-high phase
    if duties:
        lines += [*cleared, f"alter vref_source dc = {nominal_reference(vdd):.4f}",
                  f"stop when time > {(edge(1) + 0.2) * 1e-9:.4e} when v(q0) < {0.25 * vdd:.4f}"]
    main = stimulus.pin_steps(CYCLES, rig.DUTY, FIRST_EDGE_NS)
    for duty in duties:
        steps = stimulus.pin_steps(DUTY_CYCLES, duty, FIRST_EDGE_NS)
        lines += [f"alter @vsrc_{pin}[pwl] = {stimulus.pwl_vector(points, vdd)}"
                  for pin, points in steps.items() if points != main[pin]]
        lines += [f"tran {step.format(stop=edge(1) + READ_NS)}", f"write {duty_name(duty)}.raw",
                  *taken(edge(1) + READ_NS)]
    return lines + [".endc"]


def taken(stop_ns):
    """A short run after a run that reached its end, which takes a pause request left pending.

    A stop condition met on a run's last time point leaves ngspice's pause request pending, and the next tran is
    then interrupted before its first point and leaves no vectors (sf_cold, sample 13, clean-clone CI run of
    e067f53, where a trial's latch fell at the end of its window). The short run starts as the measured runs do,
    since a 1 ps step from the initial conditions stopped on too small a time step (sf_cold, sample 10). Runs that
    a stop condition ended early need none.
    """
    return ["let last = length(time) - 1", f"if time[last] > {(stop_ns - 0.001) * 1e-9:.4e}",
            f"tran 0.1n 0.1n 0 {MAX_STEP_NS}n uic", "end"]


def alter_code(code, vdd):
    return [f"alter vsrc_trim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]


def simulate(vdd, process, hold, duties):
    header, included, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    kind = netlist.column_kind(included)
    code = deck.corner_code(process)
    lines = ["* margin bench", f".include {header}", f".include {included}", f".include {ROOT}/benches/supplies.spice",
             *rig.lines(CYCLES, STORED, code, kind, first=FIRST_EDGE_NS), f".save {saved(kind)}",
             *control(vdd, kind, code, hold, duties), ".end"]
    Path(folder, "margin.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    Path(folder, "margin.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted|failed", log):
        raise RuntimeError("ngspice failed: see margin.log")
    return Path(folder), kind


def reference_step(table, kind, moment):
    """The amplifier's sampled reference less the VREF pin."""
    return (measure.value_at(table.time, table[sampled(kind)], moment)
            - measure.value_at(table.time, table["v(vref)"], moment))


def reference_hold(path, kind, vdd, first):
    """REF's own movement from PRE_B's settling to SE leaving ground, and how long that takes, in the read at code 2.

    The VREF pin floats on its decoupling in this bench and sags during the read, so REF is not compared with it.
    """
    hold = waveform.read(path)
    settled = measure.first_crossing(hold.time, hold["v(pre_b)"], SETTLED_SHARE * vdd, 1, first)
    enabled = measure.sense_time(hold, "v(se)", vdd, first, SE_START_SHARE)
    if enabled <= settled:
        raise ValueError(f"SE rose before PRE_B settled in the read at code {HOLD_CODE}")
    drift = (measure.value_at(hold.time, hold[sampled(kind)], enabled)
             - measure.value_at(hold.time, hold[sampled(kind)], settled))
    return enabled - settled, drift


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    first, second = edge(0) * 1e-9, edge(1) * 1e-9
    hold = os.environ["SIGNOFF_CORNER"] in HOLD_CORNERS
    duties = DUTIES if os.environ["SIGNOFF_PROCESS"] in DUTY_PROCESSES else ()
    folder, kind = simulate(vdd, os.environ["SIGNOFF_PROCESS"], hold, duties)
    high, low = latch(kind)

    # Both reads at the nominal reference. The split is taken against the VREF pin, as the model takes it, not
    # against the amplifier's sampled reference. The two differ by the sampling step (the switch's injection and
    # leakage from PRE_B's rise to the sense point), which is the same in every read of a run, so the margins do
    # not depend on the choice and the offset includes the step.
    table = waveform.read(folder / "reads.raw")
    step = reference_step(table, kind, measure.sense_time(table, "v(se)", vdd, first, rig.SENSE_SHARE))
    window = reference_hold(folder / "hold.raw", kind, vdd, first) if hold else None
    split_one = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, rig.SENSE_SHARE)
    split_zero = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, second, rig.SENSE_SHARE)

    # where the read of 0 spreads: the wordline to SE time, and the bitline's slope
    wordline = measure.first_crossing(table.time, table[f"v(rwl{READ_ZERO})"], vdd / 2, 1, second)
    sense = measure.sense_time(table, "v(se)", vdd, second, rig.SENSE_SHARE)
    # too few steps fall inside the fitted range of the model's block run, so the slope is taken between two levels
    falls = [measure.first_crossing(table.time, table["v(rbl)"], share * vdd, -1, wordline) for share in (0.95, 0.8)]
    slope = 0.15 * vdd / (falls[1] - falls[0])

    # offset from the bisection steps
    trials = []
    for trial in range(TRIALS):
        table = waveform.read(folder / f"offset{trial}.raw")
        split = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, rig.SENSE_SHARE)
        decision = measure.latch_decision(table[high], table[low], vdd)
        trials.append((split, decision))
        shown = "undecided when the read ended" if decision is None else f"decided {int(decision)}"
        print(f"trial {trial}: split {split * 1e3:.2f} mV, {shown}, stopped at {table.time[-1] * 1e9:.3f} ns")
    offset = measure.offset(trials)
    margin0, margin1 = measure.margins(split_zero, split_one, offset)
    print(f"column_wiring_ff = {netlist.wiring_farads(os.environ['SIGNOFF_NETLIST']) * 1e15:.3f}")
    print(f"split0_mv = {split_zero * 1e3:.3f}")
    print(f"wordline_to_sense_ps = {(sense - wordline) * 1e12:.2f}")
    print(f"zero_slope_v_per_ns = {slope * 1e-9:.4f}")
    print(f"split1_mv = {split_one * 1e3:.3f}")
    print(f"reference_step_mv = {step * 1e3:.3f}")
    if window:
        print(f"reference_hold_ns = {window[0] * 1e9:.3f}")
        print(f"reference_hold_mv = {window[1] * 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"margin0_mv = {margin0 * 1e3:.3f}")
    print(f"margin1_mv = {margin1 * 1e3:.3f}")

    # the longer clock-high phases. The wordline lag is the read-0 wordline's rise after the replica's, and the
    # address leads are REN's and WWLEN's rise less the last move of a predecoded line since the first edge.
    for duty in duties:
        table = waveform.read(folder / f"{duty_name(duty)}.raw")
        split_one = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, first, rig.SENSE_SHARE)
        split_zero = measure.split_at_sense(table, "v(se)", "v(rbl)", "v(vref)", vdd, second, rig.SENSE_SHARE)
        wordline = measure.first_crossing(table.time, table[f"v(rwl{DUTY_ZERO})"], vdd / 2, 1, second)
        replica = measure.first_crossing(table.time, table["v(rwlr)"], vdd / 2, 1, second)
        sense = measure.sense_time(table, "v(se)", vdd, second, rig.SENSE_SHARE)
        margin0, _ = measure.margins(split_zero, split_one, offset)
        lead = measure.address_lead(table.time, table["v(ren)"], [table[net] for net in PREDECODED["xrdec"]],
                                    vdd / 2, first, second, sense)
        write_lead = measure.address_lead(table.time, table["v(wwlen)"], [table[net] for net in PREDECODED["xwdec"]],
                                          vdd / 2, first, second, sense)
        print(f"split0_{duty_name(duty)}_mv = {split_zero * 1e3:.3f}")
        print(f"address_lead_{duty_name(duty)}_ps = {lead * 1e12:.2f}")
        print(f"write_address_lead_{duty_name(duty)}_ps = {write_lead * 1e12:.2f}")
        print(f"wordline_lag_{duty_name(duty)}_ps = {(wordline - replica) * 1e12:.2f}")
        print(f"margin0_{duty_name(duty)}_mv = {margin0 * 1e3:.3f}")


if __name__ == "__main__":
    main()
