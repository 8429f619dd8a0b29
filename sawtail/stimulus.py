"""Cycle schedules of the pattern and power benches, and the pin sources that play them."""

import random

from sawtail import netlist

ROWS = BITS = 16
PERIOD_NS = 5.0
FIRST_EDGE_NS = 2.0
INPUT_DELAY_NS = 0.3
EDGE_NS = 0.05
POWER_SEED = 20261222
POWER_CYCLES = 12
POWER_SKIPPED = 2

PINS = (["clk", "we", "re", "sleep"] + [f"waddr{i}" for i in range(4)] + [f"raddr{i}" for i in range(4)]
        + [f"d{i}" for i in range(BITS)])


def checkerboard(row, inverse=False):
    return [(row + bit + inverse) % 2 for bit in range(BITS)]


def pattern_cycles():
    """Checkerboard over its inverse, then the inverse, each row read in the cycle after its write.

    The second pass writes rows 1, 0, 3, 2 and so on, so that every read finds every output at the other value.
    """
    writes = [(row, checkerboard(row)) for row in range(ROWS)]
    writes += [(row ^ 1, checkerboard(row ^ 1, True)) for row in range(ROWS)]
    cycles = [{"write": write, "read": None} for write in writes] + [{"write": None, "read": None}]
    for index, (row, _) in enumerate(writes):
        cycles[index + 1]["read"] = row
    return cycles


# Sleep appended to the pattern: three cycles asleep with writes and reads asserted (row, read row), one wake-up cycle,
# then reads of the rows that the ignored writes aimed at and one more. Every read asleep and every read after it
# aims at a row of the other parity to the last one read, so that a read that happens asleep, or a write that does,
# changes the outputs.
SLEEP_ACCESSES = ((5, 7), (2, 9), (13, 11))
WAKE_READS = (5, 2, 13, 8)


def sleep_cycles(array):
    """Cycles asleep, the wake-up cycle and the reads after it, for an array holding array at their start."""
    cycles = [{"write": (row, [1 - bit for bit in array[row]]), "read": read, "sleep": True}
              for row, read in SLEEP_ACCESSES]
    cycles.append({"write": None, "read": None, "wake": True})
    cycles += [{"write": None, "read": row} for row in WAKE_READS]
    return cycles


def pattern_with_sleep():
    cycles = pattern_cycles()
    array = initial_array(cycles)
    for cycle in cycles:
        if cycle["write"]:
            array[cycle["write"][0]] = list(cycle["write"][1])
    return cycles + sleep_cycles(array)


def bench_cycles(bench):
    """The pattern bench's cycles with sleep appended; the 55% duty bench keeps the pattern alone."""
    return pattern_with_sleep() if bench == "pattern" else pattern_cycles()


def sleep_checks(cycles, array):
    """(cycle, bits) that the outputs must end each cycle with from the first cycle asleep on, and the first read
    after the wake-up cycle."""
    reads = dict(expected_reads(cycles, array))
    first = next(index for index, cycle in enumerate(cycles) if cycle.get("sleep"))
    held = reads[max(index for index in reads if index < first)]
    checks, wake_read = [], None
    for index in range(first, len(cycles)):
        if index in reads:
            held = reads[index]
            if wake_read is None:
                wake_read = index
        checks.append((index, list(held)))
    if wake_read is None:
        raise ValueError("no read follows the sleep")
    return checks, wake_read


def power_cycles(seed=POWER_SEED, count=POWER_CYCLES):
    """Writes of random data in even cycles and reads of random rows in odd ones."""
    draw = random.Random(seed)
    cycles = []
    for index in range(count):
        if index % 2:
            cycles.append({"write": None, "read": draw.randrange(ROWS)})
        else:
            cycles.append({"write": (draw.randrange(ROWS), [draw.randrange(2) for _ in range(BITS)]), "read": None})
    return cycles


def initial_array(cycles):
    """Every cell starts opposite to the first value written to it, so every write flips its cells."""
    array = [checkerboard(row, True) for row in range(ROWS)]
    done = set()
    for cycle in cycles:
        if cycle["write"] and cycle["write"][0] not in done:
            row, data = cycle["write"]
            array[row] = [1 - bit for bit in data]
            done.add(row)
    return array


def expected_reads(cycles, array):
    """(cycle, bits) of every read; a read sees the writes of earlier cycles only, and the macro ignores both in a
    cycle asleep."""
    array = [list(row) for row in array]
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.get("sleep"):
            continue
        if cycle["read"] is not None:
            if cycle["write"] and cycle["write"][0] == cycle["read"]:
                raise ValueError(f"cycle {index} reads and writes row {cycle['read']}")
            reads.append((index, list(array[cycle["read"]])))
        if cycle["write"]:
            row, data = cycle["write"]
            array[row] = list(data)
    return reads


def levels(cycles):
    """Pin levels of each cycle; a pin that the cycle does not use keeps its last level."""
    state = {pin: 0 for pin in PINS if pin != "clk"}
    result = []
    for cycle in cycles:
        state["we"] = int(cycle["write"] is not None)
        state["re"] = int(cycle["read"] is not None)
        state["sleep"] = int(bool(cycle.get("sleep")))
        if cycle["write"]:
            row, data = cycle["write"]
            state.update({f"waddr{i}": row >> i & 1 for i in range(4)})
            state.update({f"d{i}": bit for i, bit in enumerate(data)})
        if cycle["read"] is not None:
            state.update({f"raddr{i}": cycle["read"] >> i & 1 for i in range(4)})
        result.append(dict(state))
    return result


def edge_time(cycle, first=FIRST_EDGE_NS):
    return first + cycle * PERIOD_NS


def stop_time(cycles):
    """One more rising edge after the last cycle, so that its read window closes."""
    return edge_time(len(cycles)) + 0.2


def pwl(points):
    def level(bit):
        return "{vdd}" if bit else "0"
    text = [f"0 {level(points[0][1])}"]
    for moment, bit in points[1:]:
        text.append(f"{moment:.3f}n {level(1 - bit)} {moment + EDGE_NS:.3f}n {level(bit)}")
    return "pwl(" + " ".join(text) + ")"


def pin_steps(cycles, duty, first=FIRST_EDGE_NS):
    """{pin: [(time ns, level)]} of the clock and every input; inputs change just after each rising edge."""
    states = levels(cycles)
    clock = [(0, 0)]
    for cycle in range(len(cycles) + 1):
        clock += [(edge_time(cycle, first), 1), (edge_time(cycle, first) + duty * PERIOD_NS, 0)]
    steps = {"clk": clock}
    for pin in PINS[1:]:
        points = [(0, states[0][pin])]
        for cycle in range(1, len(cycles)):
            if states[cycle][pin] != states[cycle - 1][pin]:
                points.append((edge_time(cycle - 1, first) + INPUT_DELAY_NS, states[cycle][pin]))
        steps[pin] = points
    return steps


def pwl_vector(points, vdd):
    """The same steps as pwl(), as the numeric vector that ngspice's alter takes."""
    values = [0.0, vdd * points[0][1]]
    for moment, bit in points[1:]:
        values += [moment * 1e-9, vdd * (1 - bit), (moment + EDGE_NS) * 1e-9, vdd * bit]
    return "[ " + " ".join(f"{value:.6g}" for value in values) + " ]"


def sources(cycles, duty, first=FIRST_EDGE_NS):
    """A PWL source and a sky130_fd_sc_hd__buf_2 for every pin."""
    lines = [f"vsrc_{pin} src_{pin} 0 {pwl(points)}" for pin, points in pin_steps(cycles, duty, first).items()]
    for pin in PINS:
        lines.append(f"xdrive_{pin} src_{pin} 0 0 vbench vbench {pin} sky130_fd_sc_hd__buf_2")
    return lines


def trim_pins(code):
    lines = [f"* TRIM pins at code {code}"]
    for bit in range(3):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vsrc_trim{bit} src_trim{bit} 0 {level}")
        lines.append(f"xdrive_trim{bit} src_trim{bit} 0 0 vbench vbench trim{bit} sky130_fd_sc_hd__buf_2")
    return lines


def array_ic(array, kind, instance="xmacro"):
    lines = []
    for row in range(ROWS):
        cells = []
        for bit in range(BITS):
            high, low = ("{vdd}", "0") if array[row][bit] else ("0", "{vdd}")
            column = f"{instance}.xc{bit}"
            cells.append(f"v({netlist.node(column, f'xr{row}.q', kind)})={high}")
            cells.append(f"v({netlist.node(column, f'xr{row}.qb', kind)})={low}")
        lines.append(".ic " + " ".join(cells))
    return lines


def output_ic(bits, kind, instance="xmacro"):
    """Sense latches hold the given outputs at the start (hold follows Q)."""
    lines = []
    for bit, value in enumerate(bits):
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        column = f"{instance}.xc{bit}"
        lines.append(f".ic v({netlist.node(column, 'xsa.hold', kind)})={high} "
                     f"v({netlist.node(column, 'xsa.holdb', kind)})={low}")
    return lines


def stimulus(cycles, duty, name, kind, max_step_ns=None):
    array = initial_array(cycles)
    reads = expected_reads(cycles, array)
    first = reads[0][1] if reads else [0] * BITS
    lines = [f"* generated by sawtail/stimulus.py: {name}, {len(cycles)} cycles of {PERIOD_NS} ns at {duty:.0%} duty"]
    # The operating point of the whole macro costs over a minute, so the run starts from the initial conditions
    # below and the logic settles before the first rising edge.
    step = f" 0 {max_step_ns}n" if max_step_ns else ""
    lines += [f".tran 0.1n {stop_time(cycles):.3f}n{step} uic"]
    lines += sources(cycles, duty)
    lines += [".ic v(vref)={vdd-vref_drop} " + " ".join(f"v(xmacro.rbl{bit})={{vdd}}" for bit in range(BITS))]
    lines += array_ic(array, kind)
    lines += output_ic([1 - bit for bit in first], kind)
    return lines


def power_window():
    return edge_time(POWER_SKIPPED), edge_time(POWER_CYCLES)
