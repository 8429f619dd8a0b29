"""Figures that the benches and the sizing scripts compute from waveforms."""

import numpy as np


def crossings(time, values, level, direction=0):
    """Interpolated times where values cross level: direction 1 rising, -1 falling, 0 both."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    start, end = values[index], values[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, after=-np.inf, before=np.inf):
    """The first of crossings() that lies strictly between after and before."""
    moments = crossings(time, values, level, direction)
    moments = moments[(moments > after) & (moments < before)]
    if not len(moments):
        raise ValueError(f"nothing crosses {level:.4g} between {after:.4g} and {before:.4g} s")
    return float(moments[0])


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def rising_edges(table, clock, vdd):
    edges = crossings(table.time, table[clock], vdd / 2, 1)
    if not len(edges):
        raise ValueError(f"{clock} never rises")
    return edges


def read_results(table, clock, vdd, reads, outputs):
    """Errors and worst access over reads, a list of (cycle, expected bits).

    Cycle c runs from the c-th rising clock edge to the next one. The schedule must make every read switch every
    output, so that a bench that reads nothing counts every bit wrong. A bit is right when its output crosses half
    supply exactly once in its cycle and ends the cycle within 20% of the expected rail. Access is the clock's
    rising 50% point to the output's 50% point, over every bit read right.
    """
    edges = rising_edges(table, clock, vdd)
    right, access = 0, []
    for cycle, expected in reads:
        if len(expected) != len(outputs):
            raise ValueError(f"cycle {cycle} expects {len(expected)} bits of {len(outputs)} outputs")
        if cycle + 1 >= len(edges):
            raise ValueError(f"the run ends before cycle {cycle} is over")
        start, end = edges[cycle], edges[cycle + 1]
        inside = (table.time >= start) & (table.time <= end)
        for name, bit in zip(outputs, expected):
            output = table[name]
            final = value_at(table.time, output, end)
            switched = crossings(table.time[inside], output[inside], vdd / 2)
            level = final > 0.8 * vdd if bit else final < 0.2 * vdd
            if level and len(switched) == 1:
                right += 1
                access += [time - start for time in switched]
    bits = len(reads) * len(outputs)
    return bits - right, max(access) if access else None


def final_errors(table, clock, vdd, checks, outputs):
    """Bits wrong at the end of their cycles, for checks, a list of (cycle, expected bits).

    A bit is right when its output ends the cycle within 20% of the expected rail, however often it moved. This judges
    schedules whose reads may repeat a value, and cycles in which the outputs must hold.
    """
    edges = rising_edges(table, clock, vdd)
    wrong = 0
    for cycle, expected in checks:
        if len(expected) != len(outputs):
            raise ValueError(f"cycle {cycle} expects {len(expected)} bits of {len(outputs)} outputs")
        if cycle + 1 >= len(edges):
            raise ValueError(f"the run ends before cycle {cycle} is over")
        for name, bit in zip(outputs, expected):
            final = value_at(table.time, table[name], edges[cycle + 1])
            wrong += not (final > 0.8 * vdd if bit else final < 0.2 * vdd)
    return wrong


def rail_sag(table, clock, vdd, supply, rails, cycles):
    """Largest drop of any rail below the supply node inside the given cycles, in volts."""
    edges = rising_edges(table, clock, vdd)
    worst = None
    for cycle in cycles:
        if cycle + 1 >= len(edges):
            raise ValueError(f"the run ends before cycle {cycle} is over")
        for rail in rails:
            drop = window(table.time, table[supply] - table[rail], edges[cycle], edges[cycle + 1])
            worst = float(np.max(drop)) if worst is None else max(worst, float(np.max(drop)))
    if worst is None:
        raise ValueError("no cycle or rail to judge")
    return worst


def stray_wordline(table, clock, vdd, wordlines, selected, start=0.0):
    """Highest voltage of any wordline outside the cycles that select it, from start on.

    selected maps a wordline to the cycles that raise it; before the first edge every wordline is idle, and the last
    edge's cycle runs to the end of the run.
    """
    edges = np.append(rising_edges(table, clock, vdd), np.inf)
    cycle = np.searchsorted(edges, table.time, side="right") - 1
    worst = None
    for name in wordlines:
        idle = ~np.isin(cycle, list(selected.get(name, ()))) & (table.time >= start)
        if np.any(idle):
            peak = float(np.max(table[name][idle]))
            worst = peak if worst is None else max(worst, peak)
    if worst is None:
        raise ValueError("no wordline is ever idle")
    return worst


def address_lead(time, enable, lines, level, start, edge, end=np.inf):
    """The enable's first rise after edge less the last move of any of lines (an address's predecoded lines)
    between start and end; negative when a line still moves after the enable has risen."""
    rise = first_crossing(time, enable, level, 1, edge, end)
    moves = [crossings(time, values, level) for values in lines]
    moves = [moment for moment in np.concatenate(moves) if start < moment < end]
    if not moves:
        raise ValueError("no address line moved after the start")
    return rise - max(moves)


def integral(time, values, start, end):
    """Integral over [start, end], by the trapezoid rule on the simulator's own steps."""
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {end:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def average(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def window(time, values, start, end):
    """The samples taken in [start, end]."""
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise ValueError(f"no sample lies between {start:.4g} and {end:.4g} s")
    return values[inside]


def peak(time, values, start, end):
    return float(np.max(window(time, values, start, end)))


def trough(time, values, start, end):
    return float(np.min(window(time, values, start, end)))


def settle_time(time, values, target, tolerance, start, end):
    """Time of the last sample in (start, end) further than tolerance from target, or start where there is none.

    The window may run past the end of the run, but its last sample must lie within tolerance, so a signal still
    moving when the window or the run ends fails.
    """
    inside = np.nonzero((time > start) & (time < end))[0]
    if not len(inside):
        raise ValueError(f"no sample lies between {start:.4g} and {end:.4g} s")
    away = inside[np.abs(values[inside] - target) > tolerance]
    if len(away) and away[-1] == inside[-1]:
        raise ValueError(f"the signal is {values[away[-1]]:.4g} at {time[away[-1]]:.4g} s, "
                         f"not within {tolerance:.4g} of {target:.4g}")
    return float(time[away[-1]]) if len(away) else float(start)


def settled(time, current, settle=0.02):
    """Mean magnitude of a current over the last quarter of a run, which must have settled.

    Its averages over the last two quarters may differ by settle at most, since the virtual ground charges slowly
    through leakage alone.
    """
    span = time[-1] - time[0]
    quarters = [time[0] + span * share for share in (0.5, 0.75, 1.0)]
    early = abs(average(time, current, quarters[0], quarters[1]))
    late = abs(average(time, current, quarters[1], quarters[2]))
    if abs(early - late) > settle * late:
        raise ValueError(f"the current has not settled ({early:.4g} A, then {late:.4g} A)")
    return late


def leakage_ratio(time, held_on, standby, settle=0.02):
    """Read-port current with Ntail held on over the settled current in standby, from the last quarter of the run."""
    span = time[-1] - time[0]
    late = settled(time, standby, settle)
    if late <= 0:
        raise ValueError("the standby read-port current is zero")
    return abs(average(time, held_on, time[0] + 0.75 * span, time[-1])) / late


def sense_time(table, enable, vdd, after=0.0, share=0.5):
    return first_crossing(table.time, table[enable], vdd * share, 1, after)


def split_at_sense(table, enable, bitline, reference, vdd, after=0.0, share=0.5):
    """Bitline less reference where the sense enable first rises through share of the supply after a given time."""
    moment = sense_time(table, enable, vdd, after, share)
    return value_at(table.time, table[bitline], moment) - value_at(table.time, table[reference], moment)


def offset(trials):
    """Input offset from reference trials, a list of (split at sense enable, decision).

    The decision is True for one, False for zero and None where the amplifier had not decided when its read ended.
    The amplifier decides one when the split exceeds its offset. An undecided trial lies at the offset to within
    the few millivolts that the latch cannot resolve in its read, so the offset is the mean split of the undecided
    trials where there are any, and otherwise the middle of the gap between the largest split that decided zero
    and the smallest that decided one. Every undecided trial must lie in that gap, and the trials must either hold
    both decisions or one decision and an undecided trial.
    """
    ones = [split for split, decision in trials if decision is True]
    zeros = [split for split, decision in trials if decision is False]
    undecided = [split for split, decision in trials if decision is None]
    if ones and zeros and max(zeros) >= min(ones):
        raise ValueError("the decisions do not change in one place along the split")
    low, high = max(zeros, default=-np.inf), min(ones, default=np.inf)
    if not ones and not zeros:
        raise ValueError("no reference trial was decided")
    if any(not low < split < high for split in undecided):
        raise ValueError("an undecided trial lies outside the gap between the decisions")
    if undecided:
        return float(np.mean(undecided))
    if not ones or not zeros:
        raise ValueError("the reference trials never changed the decision")
    return (low + high) / 2


def latch_decision(high, low, vdd):
    """True where a sense latch ends holding a one, False for a zero, None where it had not decided.

    A decided latch has its two outputs at least half the supply apart at the end of the run.
    """
    split = float(high[-1] - low[-1])
    if abs(split) < vdd / 2:
        return None
    return split > 0


def margins(split_zero, split_one, offset_volts):
    """Margins of a stored 0 and a stored 1 in volts.

    split_zero and split_one are bitline less reference at sense enable when reading a 0 and a 1. A 0 is read right
    while the split stays below the offset, a 1 while it stays above.
    """
    return offset_volts - split_zero, split_one - offset_volts
