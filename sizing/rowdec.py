"""Wordline decoder timing, replica tracking, glitches, rail sag, standby current and wake-up at every corner."""

import csv
import io
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit
from sawtail import waveform
from sawtail.measure import crossings, first_crossing, integral, peak, trough, value_at

BLOCK = kit.ROOT / "spice" / "sawtail_rowdec.spice"
DELAY = kit.ROOT / "spice" / "sawtail_delay.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OUT = Path(__file__).resolve().parent / "tables" / "rowdec.csv"

# pass-gate (write) or read-port gates on every wordline, plus the wire of 16 drawn columns (3.1 fF of WWL and
# 2.8 fF of RWL in each column's extraction)
GATES = {"write": 32, "read": 16}
WIRE = {"write": "50f", "read": "45f"}

# Rows never selected carry a linear stand-in for their gates, to keep the run short.
GATE_CAP = 0.5

# one address a cycle, chosen so that unselected rows start with discharged stacks
SEQUENCE = (0, 1, 5, 15, 10, 3)
PERIOD = 5e-9
HIGH = 0.45 * PERIOD
FIRST = 1.5e-9
SLEW = 100e-12
SETTLE = 1.4e-9

# standby: clock stopped, every address low, averaged over the second half of the run
IDLE = 40e-9

# wake-up: SLEEP falls in a low phase of the clock and the first access comes one cycle later
WAKE_FALL = 2e-9


def rises():
    return [FIRST + index * PERIOD for index in range(len(SEQUENCE))]


def address_wave(bit, vdd):
    # Each address bit moves in the middle of the low phase of EN.
    points = [(0.0, (SEQUENCE[0] >> bit) & 1)]
    for index in range(1, len(SEQUENCE)):
        change = rises()[index] - SETTLE
        points.append((change, points[-1][1]))
        points.append((change + SLEW, (SEQUENCE[index] >> bit) & 1))
    return " ".join(f"{time:.4g} {level * vdd}" for time, level in points)


def deck(corner, load, block=BLOCK):
    vdd = corner["vdd"]
    wordlines = " ".join(f"WL{row}" for row in range(16))
    lines = [
        kit.header(corner),
        f".include {Path(os.environ['PDK_ROOT'], CELLS)}",
        f".include {block}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vsleep SLEEP 0 0",
        f"vclk clk 0 pulse(0 {vdd} {FIRST - 0.15e-9:.4g} {SLEW:.4g} {SLEW:.4g} {HIGH - SLEW:.4g} {PERIOD:.4g})",
        "xbuffer clk VSS VSS VDD VDD enbuf sky130_fd_sc_hd__buf_4",
        "cen enbuf VSS 5f",
        "ven enbuf EN 0",
    ]
    for bit in range(4):
        lines.append(f"va{bit} A{bit} 0 pwl({address_wave(bit, vdd)})")
    lines.append(f"xdec A0 A1 A2 A3 EN SLEEP {wordlines} WLR VDD VSS sawtail_rowdec")
    junctions = kit.junctions(0.42)
    for row in range(16):
        lines.append(f"cw{row} WL{row} VSS {WIRE[load]}")
        if row not in SEQUENCE:
            lines.append(f"cg{row} WL{row} VSS {GATES[load] * GATE_CAP}f")
            continue
        for gate in range(GATES[load]):
            lines.append(f"XMg{row}_{gate} VSS WL{row} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}")
    probes = " ".join(["v(EN)", "i(ven)", "i(va0)", "v(WLR)", "v(A0)", "v(A2)", "v(xdec.vwl)"]
                      + [f"v(WL{row})" for row in range(16)]
                      + [f"v(xdec.low{line}) v(xdec.high{line})" for line in range(4)]
                      + [f"v(xdec.xrow{row}.gate)" for row in range(16)])
    stop = FIRST + len(SEQUENCE) * PERIOD - 1e-9
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.4g} 0 10p",
        f"write waves.raw {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def measure(name, corner, load, block=BLOCK):
    with tempfile.TemporaryDirectory() as folder:
        kit.run(deck(corner, load, block), folder, title=f"rowdec {load} load at {name}")
        waves = waveform.read(Path(folder) / "waves.raw")
    vdd = corner["vdd"]
    time = waves.time
    enable = waves["v(en)"]
    replica = waves["v(wlr)"]
    result = {"corner": name, "load": load}
    rise, fall, replica_rise, lag_half, lag_off, levels = [], [], [], [], [], []
    toggle_glitch, address_glitch, predecode, dip = 0.0, 0.0, 0.0, 0.0

    for index, (start, row) in enumerate(zip(rises(), SEQUENCE)):
        wordline = waves[f"v(wl{row})"]
        try:
            en_rise = first_crossing(time, enable, vdd / 2, 1, start - 0.5e-9)
            en_fall = first_crossing(time, enable, vdd / 2, -1, en_rise)
            wl_rise = first_crossing(time, wordline, vdd / 2, 1, en_rise)
            wl_fall = first_crossing(time, wordline, vdd / 2, -1, wl_rise)
            wl_off = first_crossing(time, wordline, 0.3, -1, wl_fall)
            wlr_rise = first_crossing(time, replica, vdd / 2, 1, en_rise)
            wlr_fall = first_crossing(time, replica, vdd / 2, -1, wlr_rise)
            wlr_off = first_crossing(time, replica, 0.3, -1, wlr_fall)
        except ValueError as error:
            raise RuntimeError(f"missing edge in cycle {index} at {name} with the {load} load") from error
        rise.append(wl_rise - en_rise)
        fall.append(wl_fall - en_fall)
        replica_rise.append(wlr_rise - wl_rise)
        lag_half.append(wlr_fall - wl_fall)
        lag_off.append(wlr_off - wl_off)
        levels.append(value_at(time, wordline, en_fall) / vdd)

        # unselected rows while EN toggles, then every row while the next address arrives
        change = start + PERIOD - SETTLE
        for other in range(16):
            wave = waves[f"v(wl{other})"]
            if other != row:
                toggle_glitch = max(toggle_glitch, peak(time, wave, en_rise - 0.3e-9, change))
                gate = waves[f"v(xdec.xrow{other}.gate)"]
                dip = max(dip, vdd - trough(time, gate, en_rise - 0.3e-9, change))
            if index + 1 < len(SEQUENCE):
                address_glitch = max(address_glitch, peak(time, wave, change, start + PERIOD - 0.1e-9))

        # address to the last predecoded line
        if index:
            address = start - SETTLE + SLEW / 2
            for line in range(4):
                for group in ("low", "high"):
                    moments = crossings(time, waves[f"v(xdec.{group}{line})"], vdd / 2)
                    moments = moments[(moments > address) & (moments < address + 1.2e-9)]
                    predecode = max([predecode, *(moments - address)])

    # largest sag of the wordline drivers' rail over every access
    rail = waves["v(xdec.vwl)"]
    sag = vdd - trough(time, rail, rises()[0] - 0.5e-9, time[-1])

    # input charge over the first rising edges of EN and A0 (a source delivers negative current)
    start = rises()[0] - 0.3e-9
    enable_charge = integral(time, waves["i(ven)"], start, start + 1.0e-9)
    start = rises()[1] - SETTLE - 0.1e-9
    address_charge = -integral(time, waves["i(va0)"], start, start + 1.0e-9)

    result.update({
        "en_wl_rise_ns": max(rise) * 1e9,
        "en_wl_fall_ns": max(fall) * 1e9,
        "rail_sag_mv": sag * 1e3,
        "wlr_rise_lag_ns": min(replica_rise) * 1e9,
        "wlr_fall_lag_ns": min(lag_half) * 1e9,
        "wlr_off_lag_ns": min(lag_off) * 1e9,
        "wl_high_frac": min(levels),
        "glitch_en_mv": toggle_glitch * 1e3,
        "glitch_addr_mv": address_glitch * 1e3,
        "gate_dip_mv": dip * 1e3,
        "predecode_ns": predecode * 1e9,
        "en_cap_ff": enable_charge / vdd * 1e15,
        "a0_cap_ff": address_charge / vdd * 1e15,
    })
    return result


def with_rail_tied(name, corner, load):
    """measure() of the block as drawn, with EN to WL of the same block with its rail tied to VDD beside it."""
    result = measure(name, corner, load)
    with tempfile.TemporaryDirectory() as folder:
        tied = measure(name, corner, load, kit.tied(BLOCK, folder))
    result["en_wl_rise_tied_ns"] = tied["en_wl_rise_ns"]
    result["header_cost_ps"] = (result["en_wl_rise_ns"] - tied["en_wl_rise_ns"]) * 1e3
    return result


def standby(name, corner, asleep):
    """Supply current with the clock stopped and every address low, and the highest wordline."""
    vdd = corner["vdd"]
    wordlines = " ".join(f"WL{row}" for row in range(16))
    lines = [
        kit.header(corner),
        f".include {Path(os.environ['PDK_ROOT'], CELLS)}",
        f".include {BLOCK}",
        "vdd VDD 0 {vdd}",
        f"vsleep SLEEP 0 {vdd if asleep else 0}",
        f"xdec 0 0 0 0 0 SLEEP {wordlines} WLR VDD 0 sawtail_rowdec",
        *[f"cw{row} WL{row} 0 {WIRE['write']}" for row in range(16)],
        ".control",
        "set num_threads=1",
        f"tran 0.5n {IDLE:.4g}",
        f"meas tran supply avg i(vdd) from={IDLE / 2:.4g} to={IDLE:.4g}",
        *[f"meas tran wl{row} max v(WL{row}) from=0 to={IDLE:.4g}" for row in range(16)],
        f"meas tran replica max v(WLR) from=0 to={IDLE:.4g}",
        f"meas tran rail find v(xdec.vwl) at={IDLE:.4g}",
        ".endc",
        ".end",
    ]
    found = kit.values(kit.run("\n".join(lines), title=f"rowdec standby at {name}"))
    return {"current_na": -found["supply"] * 1e9, "wordline_mv": max(found[f"wl{row}"] for row in range(16)) * 1e3,
            "replica_mv": found["replica"] * 1e3, "rail_v": found["rail"]}


def wake(name, corner):
    """Time for the rail to come within 1% of VDD after SLEEP falls, from a rail fully discharged in sleep, and
    how much later the first access's wordline rises than the next one's."""
    vdd = corner["vdd"]
    wordlines = " ".join(f"WL{row}" for row in range(16))
    access = WAKE_FALL + PERIOD
    stop = access + PERIOD + 2e-9
    lines = [
        kit.header(corner),
        f".include {Path(os.environ['PDK_ROOT'], CELLS)}",
        f".include {BLOCK}",
        "vdd VDD 0 {vdd}",
        f"vrequest request 0 pwl(0 {vdd} {WAKE_FALL - SLEW / 2:.4g} {vdd} {WAKE_FALL + SLEW / 2:.4g} 0)",
        "xsleep request 0 0 VDD VDD SLEEP sky130_fd_sc_hd__buf_4",
        *kit.sleep_gates("SLEEP", [BLOCK, DELAY]),
        f"ven EN 0 pulse(0 {vdd} {access - SLEW / 2:.4g} {SLEW:.4g} {SLEW:.4g} {HIGH - SLEW:.4g} {PERIOD:.4g})",
        f"xdec 0 0 0 0 EN SLEEP {wordlines} WLR VDD 0 sawtail_rowdec",
        *[f"cw{row} WL{row} 0 {WIRE['write']}" for row in range(16)],
        f"cg0 WL0 0 {GATES['write'] * GATE_CAP}f",
        ".ic v(xdec.vwl)=0",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.4g} 0 10p",
        f"meas tran sleep_fall when v(SLEEP)={vdd / 2} fall=1",
        f"meas tran awake when v(xdec.vwl)={0.99 * vdd} rise=1",
        f"meas tran first when v(WL0)={vdd / 2} rise=1",
        f"meas tran second when v(WL0)={vdd / 2} rise=2",
        ".endc",
        ".end",
    ]
    found = kit.values(kit.run("\n".join(lines), title=f"rowdec wake-up at {name}"))
    for key in ("sleep_fall", "awake", "first", "second"):
        if key not in found:
            raise RuntimeError(f"wake-up at {name}: no {key}")
    return {"wake_ns": (found["awake"] - found["sleep_fall"]) * 1e9,
            "wake_access_ps": (found["first"] + PERIOD - found["second"]) * 1e12}


def per_corner(name, corner):
    awake, asleep = standby(name, corner, False), standby(name, corner, True)
    figures = {"standby_awake_na": awake["current_na"], "standby_asleep_na": asleep["current_na"],
               "wl_asleep_mv": max(asleep["wordline_mv"], asleep["replica_mv"]), "rail_asleep_v": asleep["rail_v"]}
    figures.update(wake(name, corner))
    return figures


def main():
    corners = kit.corners()
    jobs = [(name, corners[name], load) for name in corners for load in GATES]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: with_rail_tied(*job), jobs))
        extra = dict(zip(corners, pool.map(lambda name: per_corner(name, corners[name]), corners)))
    for result in results:
        result.update(extra[result["corner"]])

    columns = list(results[0])
    table = io.StringIO()
    writer = csv.DictWriter(table, columns, lineterminator="\n")
    writer.writeheader()
    for result in results:
        writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in result.items()})
    OUT.write_text("# generated by sizing/rowdec.py\n" + table.getvalue())
    print(table.getvalue(), end="")

    failures = []
    for result in results:
        where = f"{result['corner']} {result['load']}"
        if result["load"] == "write" and result["corner"] == "ss_cold" and result["en_wl_rise_ns"] > 0.45:
            failures.append(f"{where}: EN to WL {result['en_wl_rise_ns']:.3f} ns")
        if result["wlr_fall_lag_ns"] < 0 or result["wlr_off_lag_ns"] < 0:
            failures.append(f"{where}: WLR falls before a wordline")
        if max(result["glitch_en_mv"], result["glitch_addr_mv"]) > 300:
            failures.append(f"{where}: unselected wordline above 0.3 V")
        if result["wl_high_frac"] < 0.95:
            failures.append(f"{where}: selected wordline short of vdd")
        vdd = corners[result["corner"]]["vdd"]
        if result["rail_sag_mv"] > 0.05 * vdd * 1e3:
            failures.append(f"{where}: rail sags {result['rail_sag_mv']:.0f} mV")
        if result["wl_asleep_mv"] > 100:
            failures.append(f"{where}: a wordline reaches {result['wl_asleep_mv']:.0f} mV in sleep")
        if result["wake_ns"] > PERIOD * 1e9:
            failures.append(f"{where}: rail back within 1% only {result['wake_ns']:.2f} ns after SLEEP falls")
    print("\n".join(failures) or "all corners pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
