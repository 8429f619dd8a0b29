"""Block runs of the read path in ngspice at one corner, their fits, and the model's parameter file."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sawtail import measure, netlist, rig, stimulus, trim, waveform

ROOT = Path(__file__).resolve().parent.parent
# gmin and source stepping may fail on the way to an operating point that ngspice then finds, as it does for the
# floating rails asleep at ss_cold, so those warnings alone do not void a run.
FAILED = re.compile(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted|(?<!stepping )failed|"
                    r"interrupted due to error|"
                    r"no such command|is not a valid|undefined parameter|unable to open")

PARAMETERS = ["vdd_v", "rwl_ns", *[f"se_ns_{code}" for code in trim.CODES], "zero_lag_ns", "zero_slope_v_per_ns",
              "one_droop_v", "offset_v", "decide_ns", "decide_split_v", "decide_tau_ns", "output_ns", "setup_ns",
              "hold_ns", "standby_off_a", "standby_on_a", "standby_supply_a", "sleep_supply_a", "end_ns"]

COLUMNS = 16
MAX_STEP_NS = 0.02
# Bisections need only the decision, which the margin bench found settled from a 0.05 ns step down.
BISECTION_STEP_NS = 0.05

# Read-port currents under ngspice's current tolerance (abstol of the standby deck) are not resolved.
CURRENT_FLOOR_A = 1e-15

# The read of 0 is fitted while RBL falls from 95% to 60% of the supply, where the read stack stays saturated and
# RBL passes VREF (VDD - 0.2 V).
FIT_HIGH, FIT_LOW = 0.95, 0.6

# The regeneration is fitted at two overdrives beyond the offset, on either side. The larger is about a read of 1.
OVERDRIVES = (0.2, 0.02)

# Bisection of VREF in the read of a 1 over the margin bench's range, in 5 steps (gap 6.25 mV).
TRIALS = 5
SPAN = 0.1
CENTER = 0.03

# The sense deck starts its read here, after the precharge and the delay line's reset settle from their
# initial conditions.
READ_START_NS = 0.5
SENSE_STOP_NS = 5.0

# Bisection of the wordline's lateness against SE, up to 1.5 ns, in 7 steps (12 ps).
EDGE_SPAN_NS = 1.5
EDGE_TRIALS = 7


class BlockError(RuntimeError):
    """A block run that failed or whose waveform gives no figure."""


@dataclass
class Corner:
    folder: Path
    header: str
    netlist: str
    vdd: float
    process: str
    kind: str
    temp: float = 27.0

    @classmethod
    def from_environment(cls):
        folder = Path(os.environ["SIGNOFF_DIR"])
        included = os.environ["SIGNOFF_NETLIST"]
        return cls(folder, os.environ["SIGNOFF_HEADER"], included, float(os.environ["SIGNOFF_VDD"]),
                   os.environ["SIGNOFF_PROCESS"], netlist.column_kind(included), float(os.environ["SIGNOFF_TEMP"]))

    def column(self, path, instance="xcol"):
        return netlist.node(instance, path, self.kind)


# ngspice

def simulate(corner, name, lines, timeout=900):
    """Run one deck in the corner's folder, with its log in NAME.log."""
    (corner.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if done.returncode or FAILED.search(log):
        raise BlockError(f"ngspice failed: see {name}.log")
    return log


def head(corner, title):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'benches' / 'supplies.spice'}"]


def driven(net, source, cell="sky130_fd_sc_hd__buf_2"):
    """A bench pin: a source through a kit cell."""
    return [f"vsrc_{net} src_{net} 0 {source}", f"xdrive_{net} src_{net} 0 0 vbench vbench {net} {cell}"]


def loads(names, columns=COLUMNS):
    """What the columns put on each wordline and column control, scaled up from the rig's 15 to all 16, plus the
    top level's wire."""
    text = []
    for name, nets in names.items():
        farads = float(rig.OTHER_COLUMNS[name].removesuffix("f")) * 1e-15 * columns / rig.OTHER_AMPLIFIERS + 1e-15
        text += [f"cload_{net} {net} 0 {farads * 1e15:.2f}f" for net in nets]
    return text


def amplifiers(copies, precharge="pre_b"):
    return [*rig.loading_amplifier(copies, "done_other", precharge), ".ic v(xsa_other.hold)={vdd} v(xsa_other.holdb)=0",
            ".ic v(xsa_other.ref)={vdd-vref_drop}", rig.amplifier_at_rest(lambda net: f"xsa_other.{net}")]


def reference():
    """VREF charged to its source's level until 0.2 ns."""
    return [*rig.reference(0.7), ".ic v(vref)={vdd-vref_drop}"]


def alter_code(code, vdd):
    return [f"alter vsrc_trim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]


def table(corner, name):
    return waveform.read(corner.folder / f"{name}.raw")


# fits

def crossing(table, name, vdd, direction, after=0.0, share=0.5):
    return measure.first_crossing(table.time, table[name], vdd * share, direction, after)


def fit_discharge(time, bitline, vdd, start, high=FIT_HIGH, low=FIT_LOW):
    """Slope (V/s, positive) and start (s) of the straight line through a falling bitline.

    The line is fitted by least squares to the samples after start taken while the bitline falls from high to low
    times the supply. Its start is where it crosses the supply.
    """
    first = measure.first_crossing(time, bitline, high * vdd, -1, start)
    last = measure.first_crossing(time, bitline, low * vdd, -1, first)
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 4:
        raise BlockError("too few samples of the falling bitline to fit")
    gradient, intercept = np.polyfit(time[inside], bitline[inside], 1)
    if gradient >= 0:
        raise BlockError("the bitline does not fall")
    return -gradient, (vdd - intercept) / gradient


def fit_regeneration(overdrives, decisions):
    """Decision time at the largest overdrive, the regeneration time constant and that overdrive.

    decisions[i] is the time from SE to the latch's decision at overdrives[i] (volts beyond the offset, either
    sign). They are fitted by least squares as a + tau * ln(1 / |overdrive|).
    """
    size = np.abs(np.asarray(overdrives, dtype=float))
    times = np.asarray(decisions, dtype=float)
    if len(size) < 2 or np.any(size <= 0) or np.ptp(np.log(size)) == 0:
        raise BlockError("the regeneration needs decisions at two overdrives at least")
    slope, intercept = np.polyfit(-np.log(size), times, 1)
    if slope <= 0:
        raise BlockError("the decision does not slow down towards the offset")
    reference = float(np.max(size))
    return float(intercept - slope * math.log(reference)), float(slope), reference


def settled_current(time, current, settle=0.02):
    """Mean magnitude over the last quarter of a run, or None where it has not settled or is under the floor."""
    try:
        late = measure.settled(time, current, settle)
    except ValueError:
        return None
    return late if late >= CURRENT_FLOOR_A else None


# control with the read decoder

CONTROL_EDGES_NS = (2.5, 7.5)
CONTROL_HIGH_NS = 2.25
CONTROL_ROWS = (5, 10)
# addresses change in the low phase, 2 ns before each edge
ADDRESS_LEAD_NS = 2.0


def control_deck(corner):
    """Control and read decoder reading rows 5 and 10, with the delay line on RWLR and the columns' loads."""
    first, second = CONTROL_EDGES_NS
    clock = [(0, 0)]
    for edge in CONTROL_EDGES_NS:
        clock += [(edge, 1), (edge + CONTROL_HIGH_NS, 0)]
    lines = head(corner, "control and read decoder")
    lines += driven("clk", stimulus.pwl(clock))
    lines += driven("re", stimulus.pwl([(0, 0), (0.3, 1)]))
    for bit in range(4):
        levels = [(0, 0)] + [(edge - ADDRESS_LEAD_NS, row >> bit & 1)
                             for edge, row in zip(CONTROL_EDGES_NS, CONTROL_ROWS)]
        changes = [levels[0]] + [point for before, point in zip(levels, levels[1:]) if point[1] != before[1]]
        lines += driven(f"raddr{bit}", stimulus.pwl(changes))
    lines += driven("low", "0")
    inputs = ["clk", "low", "re", "low", *["low"] * 4, *[f"raddr{bit}" for bit in range(4)], *["low"] * 16,
              *["low"] * 16]
    lines += [
        f"xctrl {' '.join(inputs)}",
        f"+ low rwlr wen wwlen ren pre_b ntail_en asleep {rig.words('wa', 4)} {rig.words('ra', 4)} "
        f"{rig.words('dl')} vdd 0 sawtail_ctrl",
        f"xrdec {rig.words('ra', 4)} ren asleep {rig.words('rwl')} rwlr vdd 0 sawtail_rowdec",
        "xdelay rwlr trim0 trim1 trim2 asleep se vdd 0 sawtail_delay",
        *stimulus.trim_pins(0),
        ".ic " + DELAY_AT_REST,
        # The write side holds still in a read, so capacitors stand for the write drivers and decoder.
        "cload_wen wen 0 55f", "cload_wwlen wwlen 0 30f",
        *[f"cload_dl{bit} dl{bit} 0 2f" for bit in range(16)],
        *[f"cload_wa{bit} wa{bit} 0 20f" for bit in range(4)],
        "cload_se se 0 165f",
    ]
    lines += loads({"rwl": [f"rwl{row}" for row in range(16)], "pre_b": ["pre_b"], "ntail_en": ["ntail_en"]})
    saved = ["clk", "ren", "rwlr", "xctrl.address_gate_n", *[f"raddr{bit}" for bit in range(4)],
             *[f"xctrl.raddr{bit}_d" for bit in range(4)], *[f"ra{bit}" for bit in range(4)],
             *[f"xrdec.{group}{index}" for group in ("low", "high") for index in range(4)],
             *[f"rwl{row}" for row in CONTROL_ROWS]]
    lines += [".save " + " ".join(f"v({name})" for name in saved),
              ".control", "set num_threads=1", f"tran 0.1n {second + 1.5:.3f}n 0 {MAX_STEP_NS}n uic",
              "write control.raw", ".endc", ".end"]
    return lines


def control_figures(corner, table):
    """CLK to RWL and RWLR, and setup and hold at the pins, from the two cycles.

    Setup: each input passes a delay cell and a latch that is open while CLK is low. The latch must pass the new
    value before CLK closes it, and the predecoded row must have settled before the enable reaches the row gates.
    We take the larger of (pin to latch output) - (CLK to latch enable) and (pin to predecode) - (CLK to REN),
    all between 50% points of the read address pins in both directions. Hold: a change after the edge must
    reach the latch input only after the latch has closed, so hold is (CLK to latch enable) - (pin to latch
    input). The latch's own setup and hold, tens of picoseconds in the kit's Liberty, are left out.
    """
    vdd = corner.vdd
    clock = measure.rising_edges(table, "v(clk)", vdd)
    if len(clock) != len(CONTROL_EDGES_NS):
        raise BlockError(f"the control deck's clock rose {len(clock)} times")
    rwl, replica, setup, hold = [], [], [], []
    # the buffered clock settles from the initial conditions first, so only falls after the first edge count
    falls = measure.crossings(table.time, table["v(clk)"], vdd / 2, -1)
    falls = falls[falls > clock[0]]
    if not len(falls):
        raise BlockError("the control deck's clock never fell after its first edge")
    # DONE is held low, so only the falling clock edge ends the first read, once RWLR falls and takes SE down
    end = crossing(table, "v(rwlr)", vdd, -1, falls[0]) - falls[0]
    previous = 0
    for edge, row in zip(clock, CONTROL_ROWS):
        changed = [bit for bit in range(4) if (row ^ previous) >> bit & 1]
        previous = row
        pin = edge - ADDRESS_LEAD_NS * 1e-9
        moments = {}
        for stage, name in (("pin", "raddr{}"), ("latch_in", "xctrl.raddr{}_d"), ("latch_out", "ra{}")):
            moments[stage] = max(measure.first_crossing(table.time, table[f"v({name.format(bit)})"], vdd / 2, 0,
                                                        pin - 0.2e-9, edge) for bit in changed)
        window = (table.time > pin - 0.2e-9) & (table.time < edge)
        predecode = []
        for net in [f"v(xrdec.{group}{index})" for group in ("low", "high") for index in range(4)]:
            moved = measure.crossings(table.time[window], table[net][window], vdd / 2)
            if len(moved):
                predecode.append(moved[-1])
        if len(predecode) != 4:
            raise BlockError(f"{len(predecode)} predecoded lines moved, not 4")
        close = crossing(table, "v(xctrl.address_gate_n)", vdd, 1, edge) - edge
        enable = crossing(table, "v(ren)", vdd, 1, edge) - edge
        start = moments["pin"]
        setup.append(max(moments["latch_out"] - start - close, max(predecode) - start - enable))
        hold.append(close - (moments["latch_in"] - start))
        rwl.append(crossing(table, f"v(rwl{row})", vdd, 1, edge) - edge)
        replica.append(crossing(table, "v(rwlr)", vdd, 1, edge) - edge)
    return {"rwl": float(np.mean(rwl)), "rwlr": float(np.mean(replica)), "end": float(end),
            "setup": float(max(setup)), "hold": float(max(hold))}


# delay line

DELAY_START_NS = 0.5


# The runs start from initial conditions, and the delay line's output stage must start at rest: from 0 V its gate
# node rises slowly through the long pull-ups' gate load, and SE stood above 10% of the supply for 2.5 ns at ss_cold
# before the first read (model bench, extracted column).
DELAY_AT_REST = "v(xdelay.ramp)={vdd} v(xdelay.gate_b)={vdd} v(xdelay.vse)={vdd} v(se)=0"


def delay_deck(corner):
    """The delay line at every code, IN on the read decoder's replica row enabled as by the control, OUT on 16 sense
    amplifiers and the SE wire."""
    lines = head(corner, "delay line")
    lines += driven("start_b", stimulus.pwl([(0, 1), (DELAY_START_NS, 0)]))
    lines += driven("low", "0")
    lines += ["xstart start_b 0 0 vdd vdd ren sky130_fd_sc_hd__inv_4",
              f"xrdec low low low low ren low {rig.words('rwl')} in vdd 0 sawtail_rowdec",
              *loads({"rwl": [f"rwl{row}" for row in range(16)]}),
              "xdelay in trim0 trim1 trim2 low se vdd 0 sawtail_delay", *stimulus.trim_pins(0),
              ".ic " + DELAY_AT_REST,
              # no precharge here, so the amplifiers' reference switches stay on
              *amplifiers(COLUMNS - 1, "0"), *reference(),
              *loads({"se": ["se"], "vref": ["vref"]})]
    control = [".save v(in) v(se)", ".control", "set num_threads=1"]
    for code in trim.CODES:
        # delete all drops the saved vectors too
        control += ["delete all", "save v(in) v(se)", *alter_code(code, corner.vdd),
                    f"stop when time > {(DELAY_START_NS + 0.1) * 1e-9:.4e} when v(se) > {0.9 * corner.vdd:.4f}",
                    f"tran 0.1n 5n 0 {MAX_STEP_NS}n uic", f"write delay{code}.raw", "destroy all"]
    return lines + control + [".endc", ".end"]


def smallest_step(delays):
    """The smallest SE step between adjacent codes, in seconds, from each code's delay."""
    return min(delays[index] - delays[index + 1] for index in trim.CODES[:-1])


def delay_figures(corner):
    delays = {}
    for code in trim.CODES:
        waves = table(corner, f"delay{code}")
        start = crossing(waves, "v(in)", corner.vdd, 1)
        delays[code] = crossing(waves, "v(se)", corner.vdd, 1, start, rig.SENSE_SHARE) - start
    return delays


# column and sense amplifier

SENSE_ROWS = {"one": 5, "zero": 9}


def sense_deck(corner, name, output):
    """The column reading through its decoder, with the delay line on SE and 15 more amplifiers on SE and VREF.

    output is the sense latch's starting Q, since each run can only show the output moving away from it.
    """
    start = READ_START_NS
    lines = head(corner, f"column and sense amplifier, Q starting at {output}")
    lines += driven("read_b", stimulus.pwl([(0, 1), (start, 0)]))
    # the decoder's enable has a source of its own, so that a run can hold the wordline back against SE
    lines += driven("ren_b", pulse_edge(start))
    # The delay line starts from a replica row of its own, enabled with the read, so that the bisection below
    # moves the selected wordline alone against SE.
    # each enable through the control's own driver cell
    drivers = {"ren": "inv_4", "pre_b": "inv_12", "ntail_en": "inv_4", "replica_en": "inv_4"}
    for net, cell in drivers.items():
        lines.append(f"x{net} {'ren_b' if net == 'ren' else 'read_b'} 0 0 vdd vdd {net} sky130_fd_sc_hd__{cell}")
    for bit in range(4):
        lines += driven(f"a{bit}", "dc 0")
    lines += driven("low", "0")
    lines += driven("high", "{vdd}")
    lines += [
        f"xrdec {rig.words('a', 4)} ren low {rig.words('rwl')} rwlr_read vdd 0 sawtail_rowdec",
        f"xreplica {rig.words('a', 4)} replica_en low {rig.words('spare')} rwlr vdd 0 sawtail_rowdec",
        "xdelay rwlr trim0 trim1 trim2 low se vdd 0 sawtail_delay", *stimulus.trim_pins(0),
        f"xcol {rig.words('rwl')} {' '.join(['low'] * 16)} high high pre_b ntail_en se vref q done rbl 0 vdd 0 "
        "sawtail_column",
        "xnext q 0 0 vbench vbench qnext sky130_fd_sc_hd__inv_2", "cwire q 0 10f",
        *amplifiers(COLUMNS - 2), *reference(),
    ]
    lines += loads({"rwl": [f"rwl{row}" for row in range(16)], "pre_b": ["pre_b"], "ntail_en": ["ntail_en"]},
                   COLUMNS - 1)
    lines += loads({"se": ["se"], "vref": ["vref"]}, COLUMNS - 1)
    for row in range(16):
        high, low = ("{vdd}", "0") if row == SENSE_ROWS["one"] else ("0", "{vdd}")
        lines.append(f".ic v({corner.column(f'xr{row}.q')})={high} v({corner.column(f'xr{row}.qb')})={low}")
    held, released = ("{vdd}", "0") if output else ("0", "{vdd}")
    lines += [f".ic v({corner.column('xsa.hold')})={held} v({corner.column('xsa.holdb')})={released}",
              ".ic v(rbl)={vdd} " + DELAY_AT_REST, f".ic v({corner.column('xsa.ref')})={{vdd-vref_drop}}",
              rig.amplifier_at_rest(lambda net: corner.column(f"xsa.{net}"))]
    lines.append(f".save {sense_saved(corner)}")
    return lines


def sense_saved(corner):
    """The vectors that the sense decks' measurements read, for .save and for the save command after delete all,
    which drops them; ngspice then saves every node, which made each run write megabytes and run slower."""
    saved = ["se", "rbl", "vref", "q", f"rwl{SENSE_ROWS['one']}", f"rwl{SENSE_ROWS['zero']}",
             corner.column("xsa.seta_b"), corner.column("xsa.setb_b")]
    return " ".join(f"v({net})" for net in saved)


def pulse_edge(start_ns, level="{vdd}"):
    """A falling edge at start_ns, as a pulse source so that alter can move it."""
    return f"pulse({level} 0 {start_ns}n {stimulus.EDGE_NS}n {stimulus.EDGE_NS}n 20n 40n)"


def latch(corner):
    """The sense latch's buffered outputs, the one that stays high for a 1 first."""
    return [f"v({corner.column(f'xsa.{name}')})" for name in ("setb_b", "seta_b")]


def alter_row(row, vdd):
    return [f"alter vsrc_a{bit} dc = {vdd if row >> bit & 1 else 0}" for bit in range(4)]


def read_run(corner, name, row, code, stop_on_output, step=MAX_STEP_NS):
    """One read of the column. It stops once Q has moved three quarters of the way from its start, or else once
    one side of the latch has fallen."""
    vdd = corner.vdd
    after = f"{(READ_START_NS + 0.2) * 1e-9:.4e}"
    if stop_on_output == "rise":
        stops = [f"stop when time > {after} when v(q) > {0.75 * vdd:.4f}"]
    elif stop_on_output == "fall":
        stops = [f"stop when time > {after} when v(q) < {0.25 * vdd:.4f}"]
    else:
        stops = [f"stop when time > {after} when {side} < {0.25 * vdd:.4f}" for side in latch(corner)]
    # ngspice warns that each new stop lies in the past of the interrupted run before, and still applies it to
    # the next run
    return ["delete all", f"save {sense_saved(corner)}", *alter_code(code, vdd), *alter_row(row, vdd), *stops,
            f"tran 0.1n {SENSE_STOP_NS}n 0 {step}n uic", f"write {name}.raw"]


def sense_one_deck(corner, code):
    """Q starts at 0: the read of a 1 at code 0, the bisection of VREF and the reads at the overdrives above it."""
    vdd = corner.vdd
    lines = sense_deck(corner, "sense_one", 0)
    control = [".control", "set num_threads=1", "alter vref_source dc = {:.4f}".format(vdd - 0.2),
               *read_run(corner, "read_one", SENSE_ROWS["one"], 0, "rise"), "destroy all",
               "setplot const", f"let one = {vdd + CENTER - SPAN:.4f}", f"let zero = {vdd + CENTER + SPAN:.4f}"]
    for trial in range(TRIALS):
        control += ["let middle = (const.one + const.zero) / 2", "alter vref_source dc = $&middle",
                    *read_run(corner, f"offset{trial}", SENSE_ROWS["one"], code, "latch", BISECTION_STEP_NS),
                    "let last = length(time) - 1",
                    # an amplifier still undecided when its read ended counts as a zero here
                    "let decided = {}[last] - {}[last]".format(*latch(corner)),
                    "let middle = (const.one + const.zero) / 2",
                    "if decided > 0", "let const.one = middle", "else", "let const.zero = middle", "end",
                    "destroy all"]
    for index, overdrive in enumerate(OVERDRIVES):
        control += [f"let level = (const.one + const.zero) / 2 - {overdrive}", "alter vref_source dc = $&level",
                    *read_run(corner, f"decide_one{index}", SENSE_ROWS["one"], code, "rise"), "destroy all"]
    return lines + control + [".endc", ".end"]


def sense_zero_deck(corner, code, references, edge=True):
    """Q starts at 1: the read of a 0 at code 0, the reads at the overdrives below the offset, and with edge a
    bisection of the wordline's lateness against SE for the edge where a read of 0 at code fails."""
    vdd = corner.vdd
    lines = sense_deck(corner, "sense_zero", 1)
    control = [".control", "set num_threads=1", "alter vref_source dc = {:.4f}".format(vdd - 0.2),
               *read_run(corner, "read_zero", SENSE_ROWS["zero"], 0, "fall"), "destroy all"]
    for index, level in enumerate(references):
        control += [f"alter vref_source dc = {level:.5f}",
                    *read_run(corner, f"decide_zero{index}", SENSE_ROWS["one"], code, "fall"), "destroy all"]
    if not edge:
        return lines + control + [".endc", ".end"]
    control += ["alter vref_source dc = {:.4f}".format(vdd - 0.2),
                "setplot const", "let early = 0", f"let late = {EDGE_SPAN_NS * 1e-9:.4e}"]
    for trial in range(EDGE_TRIALS):
        control += ["let middle = (const.early + const.late) / 2",
                    f"let start = {READ_START_NS * 1e-9:.4e} + middle",
                    f"alter @vsrc_ren_b[pulse] = [ {vdd} 0 $&start {stimulus.EDGE_NS}n {stimulus.EDGE_NS}n 20n 40n ]",
                    *read_run(corner, f"edge{trial}", SENSE_ROWS["zero"], code, "latch", BISECTION_STEP_NS),
                    "let last = length(time) - 1",
                    "let decided = {}[last] - {}[last]".format(*latch(corner)),
                    "let middle = (const.early + const.late) / 2",
                    # a read of 0 that ended undecided failed
                    f"if decided > {-vdd / 2:.4f}", "let const.late = middle", "else", "let const.early = middle",
                    "end", "destroy all"]
    return lines + control + [".endc", ".end"]


def edge_figures(corner, values):
    """How much later the wordline may rise against SE in a read of 0 on transistors than in the model, in seconds.

    The model reads the 0 while its line at SE lies below VREF by the offset, so it needs SE at least
    lag + (VDD - VREF - offset) / slope after RWL. The transistors keep reading the 0 until a later wordline,
    because the latch still integrates the falling bitline after SE. A positive result is the model's margin
    against the transistors on this edge.
    """
    vdd = corner.vdd
    passed, failed, references = [], [], []
    for trial in range(EDGE_TRIALS):
        waves = table(corner, f"edge{trial}")
        wordline = measure.crossings(waves.time, waves[f"v(rwl{SENSE_ROWS['zero']})"], vdd / 2, 1)
        # a run can end on a decided 1 before a late wordline rises
        gap = measure.sense_time(waves, "v(se)", vdd, 0, rig.SENSE_SHARE) - wordline[0] if len(wordline) else -np.inf
        start = measure.sense_time(waves, "v(se)", vdd, 0, rig.SENSE_SHARE)
        references.append(measure.value_at(waves.time, waves["v(vref)"], start))
        decided = measure.latch_decision(*(waves[side] for side in latch(corner)), vdd)
        (passed if decided is False else failed).append(gap)
    if not passed or not failed:
        raise BlockError("the wordline's lateness never moved the read of 0 across its edge")
    if min(passed) <= max(failed) or not np.isfinite(max(failed)):
        raise BlockError("the reads of 0 do not pass and fail on either side of one edge")
    needed = (values["zero_lag_ns"] + (vdd - np.mean(references) - values["offset_v"])
              / values["zero_slope_v_per_ns"]) * 1e-9
    return needed - (min(passed) + max(failed)) / 2


def split_at(corner, waves, after=0.0):
    """Bitline less VREF at the sense point, as SE starts to rise, where the model takes it too.

    VREF is the pin, not the amplifier's sampled reference, as in the margin bench: the offset then includes the
    sampling step, which is the same in every read of a deck, and the model needs no node that it does not have.
    """
    return measure.split_at_sense(waves, "v(se)", "v(rbl)", "v(vref)", corner.vdd, after, rig.SENSE_SHARE)


def decision_times(corner, waves):
    """The sense point to the latch's decision (its falling buffered output at 50%), and from there to Q at 50%."""
    vdd = corner.vdd
    sense = measure.sense_time(waves, "v(se)", vdd, 0, rig.SENSE_SHARE)
    after = waves.time > sense
    decided = min(measure.first_crossing(waves.time, waves[side], vdd / 2, -1, sense) for side in latch(corner)
                  if len(measure.crossings(waves.time[after], waves[side][after], vdd / 2, -1)))
    output = measure.first_crossing(waves.time, waves["v(q)"], vdd / 2, 0, decided)
    return decided - sense, output - decided


def offset_figures(corner):
    """Offset from the bisection, and the level of VREF's source that puts the split at the offset.

    Each trial gives the split at its source level, so their sum is the split at a source at 0 V.
    """
    trials, sums = [], []
    for trial in range(TRIALS):
        waves = table(corner, f"offset{trial}")
        split = split_at(corner, waves)
        decision = measure.latch_decision(*(waves[side] for side in latch(corner)), corner.vdd)
        trials.append((split, decision))
        source = measure.value_at(waves.time, waves["v(vref)"], 0.1e-9)
        sums.append(split + source)
    offset = measure.offset(trials)
    return offset, float(np.mean(sums)) - offset, trials


def sense_figures(corner, prefix, count):
    """(split, decision, output) of each decision run."""
    return [(split_at(corner, waves), *decision_times(corner, waves))
            for waves in (table(corner, f"{prefix}{index}") for index in range(count))]


def bitline_figures(corner):
    """Read-0 slope and lag from RWL, and read-1 droop at SE, both at code 0."""
    vdd = corner.vdd
    zero = table(corner, "read_zero")
    rwl = crossing(zero, f"v(rwl{SENSE_ROWS['zero']})", vdd, 1)
    slope, start = fit_discharge(zero.time, zero["v(rbl)"], vdd, rwl)
    one = table(corner, "read_one")
    sense = measure.sense_time(one, "v(se)", vdd, 0, rig.SENSE_SHARE)
    droop = vdd - measure.value_at(one.time, one["v(rbl)"], sense)
    decided_one = measure.latch_decision(*(one[side] for side in latch(corner)), vdd)
    decided_zero = measure.latch_decision(*(zero[side] for side in latch(corner)), vdd)
    if decided_one is not True or decided_zero is not False:
        raise BlockError("the column misread at code 0 in its block run")
    if measure.first_crossing(zero.time, zero["v(rbl)"], FIT_LOW * vdd, -1, rwl) > measure.sense_time(
            zero, "v(se)", vdd, 0, rig.SENSE_SHARE):
        raise BlockError("SE rose before the read of 0 left the fitted range")
    return {"slope": slope, "lag": start - rwl, "droop": droop}


# standby

STANDBY_BLOCKS = {"ctrl": 1, "delay": 1, "wdec": 1, "rdec": 1, "wdrv": COLUMNS, "column": COLUMNS}


def standby_deck(corner, asleep=False):
    """Standby as in the leakage bench, clock stopped, each block on a supply of its own; SLEEP high when asleep.

    A column stands for all 16 and a write driver for all 16, since in standby they hold the same states.
    """
    lines = head(corner, "sleep" if asleep else "standby")
    lines += driven("low", "0")
    lines += driven("high", "{vdd}")
    lines += driven("sleep", "{vdd}" if asleep else "0")
    for block in STANDBY_BLOCKS:
        lines.append(f"vsupply_{block} vdd vdd_{block} 0")
    inputs = " ".join(["low"] * 3 + ["sleep"] + ["low"] * 24 + ["done0", "done1"] + ["low"] * 14)
    lines += [
        f"xctrl {inputs}",
        f"+ wwlr rwlr wen wwlen ren pre_b ntail_en asleep {rig.words('wa', 4)} {rig.words('ra', 4)} "
        f"{rig.words('dl')} vdd_ctrl 0 sawtail_ctrl",
        "xdelay rwlr trim0 trim1 trim2 asleep se vdd_delay 0 sawtail_delay", *stimulus.trim_pins(0),
        f"xwdec {rig.words('wa', 4)} wwlen asleep {rig.words('wwl')} wwlr vdd_wdec 0 sawtail_rowdec",
        f"xrdec {rig.words('ra', 4)} ren asleep {rig.words('rwl')} rwlr vdd_rdec 0 sawtail_rowdec",
        "xwdrv0 dl0 wen wbl0 wblb0 vdd_wdrv 0 sawtail_wdrv",
        "xwdrv1 dl1 wen wbl1 wblb1 vdd 0 sawtail_wdrv",
        f"xstandby {rig.words('rwl')} {rig.words('wwl')} wbl0 wblb0 pre_b ntail_en se vref q0 done0 rbl0 "
        "vssr_standby vdd_column 0 sawtail_column",
        f"xheld {rig.words('rwl')} {rig.words('wwl')} wbl1 wblb1 pre_b high se vref q1 done1 rbl1 vssr_held vdd 0 "
        "sawtail_column",
        "vstandby vssr_standby 0 0", "vheld_on vssr_held 0 0",
        "xnext0 q0 0 0 vbench vbench qnext0 sky130_fd_sc_hd__inv_2",
        "xnext1 q1 0 0 vbench vbench qnext1 sky130_fd_sc_hd__inv_2",
    ]
    for column in ("xstandby", "xheld"):
        for row in range(16):
            lines.append(f".ic v({corner.column(f'xr{row}.q', column)})=0 "
                         f"v({corner.column(f'xr{row}.qb', column)})={{vdd}}")
        lines.append(f".ic v({corner.column('xsa.hold', column)})=0 "
                     f"v({corner.column('xsa.holdb', column)})={{vdd}}")
    # VVSS floats up through leakage alone, so the run is long. The tolerances are the leakage bench's.
    name = "sleep" if asleep else "standby"
    supplies = " ".join(f"i(vsupply_{block})" for block in STANDBY_BLOCKS)
    lines += [".option abstol=1e-15 gmin=1e-15", f".save i(vstandby) i(vheld_on) {supplies}",
              ".control", "set num_threads=1", "tran 20n 4u", f"write {name}.raw", ".endc", ".end"]
    return lines


def block_supplies(waves):
    """Each block's settled supply current with all its copies, or None where any has not settled."""
    supplies = {}
    for block, count in STANDBY_BLOCKS.items():
        current = settled_current(waves.time, waves[f"i(vsupply_{block})"])
        if current is None:
            return None
        supplies[block] = count * current
    return supplies


def sleep_figures(corner):
    """Each block's supply current in the sleep deck, or None where any has not settled.

    At -40 C the rails behind the headers stay near VDD on femtoamperes, and the currents drifted by tens of
    percent over a run of 20 us at ss_cold; an operating point gave microamperes there, so neither stands in.
    """
    return block_supplies(table(corner, "sleep"))


def standby_figures(corner):
    """Read-port currents off and held on (None where unresolved), and each block's supply current with all its
    copies, from the standby deck."""
    waves = table(corner, "standby")
    supplies = block_supplies(waves)
    if supplies is None:
        raise BlockError(f"a standby supply current has not settled or is under {CURRENT_FLOOR_A:g} A")
    off = settled_current(waves.time, waves["i(vstandby)"])
    on = settled_current(waves.time, waves["i(vheld_on)"])
    return off, on, supplies


def cut(asleep, awake):
    """Share of a current that sleep removes, in percent."""
    if awake <= 0:
        raise BlockError("a standby current awake is zero")
    return 100 * (1 - asleep / awake)


# parameter file

def read_params(path):
    """Parameters from a file of 'name value' lines under the model's rules, or ValueError."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[1]):
            raise ValueError(f"{path} line {number} is not 'name value'")
        name, value = words
        if name not in PARAMETERS:
            raise ValueError(f"{path} line {number} has unknown name {name}")
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        values[name] = float(value)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return values


def write_params(path, values, notes=(), comments=None):
    """The parameter file, in the order of PARAMETERS, with a comment line above any parameter that needs one."""
    comments = comments or {}
    missing = [name for name in PARAMETERS if name not in values]
    if missing or set(values) - set(PARAMETERS):
        raise ValueError(f"parameters missing or unknown: {missing or sorted(set(values) - set(PARAMETERS))}")
    lines = [f"# {note}" for note in notes]
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is {values[name]}")
        if name in comments:
            lines.append(f"# {comments[name]}")
        lines.append(f"{name} {values[name]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


# parameters of the model

def parameters(corner, pool, code, edge=True):
    """The model's parameters from the block runs, with comments on any that are bounds, the smallest SE step
    between adjacent codes, and the standby currents (None where not resolved).

    code times SE in the sense decks, which place the amplifier's decision runs around its offset. edge adds the
    bisection that edge_figures reads.
    """
    control = pool.submit(simulate, corner, "control", control_deck(corner))
    delay = pool.submit(simulate, corner, "delay", delay_deck(corner))
    # Below 0 C the sleep deck's currents do not settle (see sleep_figures), and at ss_cold it took 107 s, so it
    # is not run there and the model takes the current awake.
    standby = [pool.submit(simulate, corner, "standby", standby_deck(corner))]
    if corner.temp >= 0:
        standby.append(pool.submit(simulate, corner, "sleep", standby_deck(corner, asleep=True)))
    sense = pool.submit(sense_runs, corner, code, edge)

    delay.result()
    delays = delay_figures(corner)
    control.result()
    timing = control_figures(corner, table(corner, "control"))
    sense_results = sense.result()
    for run in standby:
        run.result()
    off, on, supplies = standby_figures(corner)
    sleeping = sleep_figures(corner) if len(standby) > 1 else None

    values = {"vdd_v": corner.vdd, "rwl_ns": timing["rwl"] * 1e9}
    for index in trim.CODES:
        values[f"se_ns_{index}"] = (timing["rwlr"] + delays[index]) * 1e9
    values |= sense_results
    values |= {"setup_ns": timing["setup"] * 1e9, "hold_ns": timing["hold"] * 1e9, "end_ns": timing["end"] * 1e9}

    comments = {}
    unresolved = f"under {CURRENT_FLOOR_A:g} A, the standby deck's current tolerance, so this is a bound"
    for name, current in (("standby_off_a", off), ("standby_on_a", on)):
        values[name] = CURRENT_FLOOR_A if current is None else current
        if current is None:
            comments[name] = f"not resolved: {unresolved}"
    values["standby_supply_a"] = sum(supplies.values())
    # Where the sleep deck has not settled, the model takes the current awake.
    values["sleep_supply_a"] = values["standby_supply_a"] if sleeping is None else sum(sleeping.values())
    if sleeping is None:
        comments["sleep_supply_a"] = "not resolved asleep at this corner, so this is the current awake"
    return values, comments, smallest_step(delays), (off, on), (supplies, sleeping)


def sense_runs(corner, code, edge=True):
    simulate(corner, "sense_one", sense_one_deck(corner, code))
    offset, at_offset, _ = offset_figures(corner)
    # source levels that put the split at the overdrives below the offset
    references = [at_offset + overdrive for overdrive in OVERDRIVES]
    simulate(corner, "sense_zero", sense_zero_deck(corner, code, references, edge))

    bitline = bitline_figures(corner)
    runs = sense_figures(corner, "decide_one", len(OVERDRIVES))
    runs += sense_figures(corner, "decide_zero", len(OVERDRIVES))
    overdrives = [split - offset for split, _, _ in runs]
    if any(drive <= 0 for drive in overdrives[:len(OVERDRIVES)]) or any(
            drive >= 0 for drive in overdrives[len(OVERDRIVES):]):
        raise BlockError("a decision run landed on the wrong side of the offset")
    decide, tau, split = fit_regeneration(overdrives, [decided for _, decided, _ in runs])
    return {"zero_lag_ns": bitline["lag"] * 1e9, "zero_slope_v_per_ns": bitline["slope"] * 1e-9,
            "one_droop_v": bitline["droop"], "offset_v": offset, "decide_ns": decide * 1e9,
            "decide_split_v": split, "decide_tau_ns": tau * 1e9,
            "output_ns": max(output for _, _, output in runs) * 1e9}


# model equations, as in model/sawtail.sv

def bitline_zero(values, se):
    developing = max(0.0, se - values["rwl_ns"] - values["zero_lag_ns"])
    return max(0.0, values["vdd_v"] - values["zero_slope_v_per_ns"] * developing)


def bitline_one(values):
    return values["vdd_v"] - values["one_droop_v"]


def decision(values, overdrive):
    return max(0.0, values["decide_ns"] + values["decide_tau_ns"] * math.log(values["decide_split_v"] / overdrive))


def read(values, code, vref, stored, high_ns=None):
    """Clock to Q in ns of a read of stored at code, or None where the model fails it.

    With high_ns, the clock falls that long after the edge and ends the read end_ns later.
    """
    se = values[f"se_ns_{code}"]
    end = None if high_ns is None else high_ns + values["end_ns"]
    bitline = bitline_one(values) if stored else bitline_zero(values, se)
    split = bitline - vref
    overdrive = split - values["offset_v"] if stored else values["offset_v"] - split
    if overdrive <= 0 or (end is not None and se >= end):
        return None
    decided = se + decision(values, overdrive)
    if end is not None and decided >= end:
        return None
    return decided + values["output_ns"]


def margin_zero(values, code, vref):
    """Read-0 margin at code in volts: the offset less the split at SE."""
    return values["offset_v"] - (bitline_zero(values, values[f"se_ns_{code}"]) - vref)
