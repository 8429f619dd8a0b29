"""Clock-to-enable timing, latch timing and the hold of sawtail_ctrl at every locked corner.

Writes sizing/tables/ctrl.csv. The replica wordlines are modelled as RC-delayed copies of
WWLEN and REN, and the done signals of the sense amplifiers as gated copies of RWLR.
"""

import csv
import io
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "spice" / "sawtail_ctrl.spice"
DELAY = ROOT / "spice" / "sawtail_delay.spice"
CELLS = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OUT = Path(__file__).resolve().parent / "tables" / "ctrl.csv"

# Clock edges (ns): three cycles of 5 ns at 55% duty, so the latches get the shorter low phase
RISES = (1.0, 6.0, 11.0)
HIGH = 2.75
CHANGE = RISES[0] + HIGH + 0.1
EDGE = 0.1
LOADS = {"WEN": "45f", "WWLEN": "30f", "REN": "65f", "PRE_B": "50f", "NTAIL_EN": "50f"}
ENABLES = ("REN", "WWLEN", "PRE_B", "NTAIL_EN")


def pwl(points, vdd):
    """A PWL source text from (time ns, level 0/1) steps with EDGE ns transitions."""
    text, level = [f"0 {vdd * points[0][1]}"], points[0][1]
    for time, new in points[1:]:
        text.append(f"{time}n {vdd * level} {time + EDGE}n {vdd * new}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def ports():
    header = re.search(r"^\.subckt sawtail_ctrl(.*?)^[^+]", CTRL.read_text(), re.S | re.M)[1]
    return header.replace("+", " ").split()


def bench(corner):
    vdd = corner["vdd"]
    clock = [(0, 0)]
    for rise in RISES:
        clock += [(rise, 1), (rise + HIGH, 0)]
    sources = {
        "CLK": pwl(clock, vdd),
        # Inputs change just after the clock falls in cycle 1, while the replicas are still high.
        "WE": pwl([(0, 1), (CHANGE, 0)], vdd),
        "RE": pwl([(0, 1)], vdd),
        "D0": pwl([(0, 1), (CHANGE, 0)], vdd),
        "WADDR0": pwl([(0, 0), (CHANGE, 1)], vdd),
        "RADDR0": pwl([(0, 1), (CHANGE, 0)], vdd),
        # Changes in the open phase after cycle 2 give the latch delay
        "D1": pwl([(0, 0), (10.0, 1)], vdd),
        "D2": pwl([(0, 1), (10.0, 0)], vdd),
        # Columns report done only in cycle 2
        "DONE_ENABLE": pwl([(0, 0), (5.5, 1), (10.0, 0)], vdd),
    }
    lines = [kit.header(corner), f".include {CELLS}", f".include {CTRL}", f".include {DELAY}", "vdd VDD 0 {vdd}"]
    lines += [f"v{name.lower()} {name} 0 {text}" for name, text in sources.items()]
    connect = {port: port for port in ports()}
    connect.update({f"DONE{i}": "DONE_EARLY" for i in range(15)})
    connect["VSS"] = "0"
    connect["SLEEP"] = "0"
    for port in connect:
        if re.fullmatch(r"(WADDR|RADDR)[1-3]|D([3-9]|1[0-5])", port):
            connect[port] = "0"
    lines.append("xctrl " + " ".join(connect.values()) + " sawtail_ctrl")
    lines += [f"cload{name.lower()} {name} 0 {value}" for name, value in LOADS.items()]
    lines += [f"cload{name.lower()} {name} 0 10f" for name in connect if re.fullmatch(r"WA\d|RA\d|DL\d+", name)]
    # Replica wordlines: decoder and wordline delay of about 0.25 ns at tt and 0.45 ns at ss_cold
    lines += ["rwrep WWLEN WWLR_RC 10k", "cwrep WWLR_RC 0 15f", "xwrep WWLR_RC 0 0 VDD VDD WWLR sky130_fd_sc_hd__buf_1",
              "rrrep REN RWLR_RC 10k", "crrep RWLR_RC 0 15f", "xrrep RWLR_RC 0 0 VDD VDD RWLR sky130_fd_sc_hd__buf_8"]
    lines += [f"vtrim{bit} TRIM{bit} 0 {vdd * bit_on}" for bit, bit_on in ((0, 1), (1, 1), (2, 0))]
    lines += ["xdelay RWLR TRIM0 TRIM1 TRIM2 ASLEEP SE VDD 0 sawtail_delay", "cse SE 0 120f"]
    # Sense amplifiers: done follows RWLR rather than SE, so that the read finishes well inside
    # the high phase at every corner and the hold is exercised. The last column is two buffers later.
    lines += ["xdone RWLR DONE_ENABLE 0 0 VDD VDD DONE_EARLY sky130_fd_sc_hd__and2_4", "cdone DONE_EARLY 0 30f",
              "xlast1 DONE_EARLY 0 0 VDD VDD DONE_LATE sky130_fd_sc_hd__buf_1",
              "xlast2 DONE_LATE 0 0 VDD VDD DONE15 sky130_fd_sc_hd__buf_1", "clast DONE_LATE 0 10f"]

    half = vdd / 2
    measures = []
    for name in ENABLES + ("xctrl.GATE_N", "xctrl.ADDRESS_GATE_N"):
        label = name.split(".")[-1]
        measures.append(f"meas tran rise_{label} trig v(CLK) val={half} rise=1 targ v({name}) val={half} rise=1")
        measures.append(f"meas tran fall_{label} trig v(CLK) val={half} fall=1 targ v({name}) val={half} fall=1")
    measures += [
        f"meas tran rise_clki trig v(CLK) val={half} rise=1 targ v(xctrl.CLKI) val={half} rise=1",
        f"meas tran fall_clki trig v(CLK) val={half} fall=1 targ v(xctrl.CLKI) val={half} fall=1",
        f"meas tran rise_SE trig v(CLK) val={half} rise=1 targ v(SE) val={half} rise=1",
        # data latches closed until the replicas fall, address latches until WWLEN and REN fall
        f"meas tran t_wwlr when v(WWLR)={half} fall=1",
        f"meas tran t_rwlr when v(RWLR)={half} fall=1",
        f"meas tran t_ren when v(REN)={half} fall=1",
        f"meas tran t_wwlen when v(WWLEN)={half} fall=1",
        f"meas tran t_gate when v(xctrl.GATE_N)={half} fall=1",
        f"meas tran t_address_gate when v(xctrl.ADDRESS_GATE_N)={half} fall=1",
        f"meas tran t_dl0 when v(DL0)={half} fall=1",
        f"meas tran t_wa0 when v(WA0)={half} rise=1",
        f"meas tran t_ra0 when v(RA0)={half} fall=1",
        f"meas tran t_wen when v(WEN)={half} fall=1",
        f"meas tran dq_rise trig v(D1) val={half} rise=1 targ v(DL1) val={half} rise=1",
        f"meas tran dq_fall trig v(D2) val={half} fall=1 targ v(DL2) val={half} fall=1",
        # hold
        f"meas tran done_to_ren trig v(DONE15) val={half} rise=1 targ v(REN) val={half} fall=2",
        f"meas tran ren_end when v(REN)={half} fall=2",
        f"meas tran ren_restart when v(REN)={half} rise=3",
        f"meas tran done_fall when v(DONE15)={half} fall=1",
        f"meas tran hold_set find v(xctrl.HOLD) at={RISES[1] + HIGH - 0.05}n",
        f"meas tran hold_clear find v(xctrl.HOLD) at={RISES[2] - 0.2}n",
        f"meas tran rise_REN_3 trig v(CLK) val={half} rise=3 targ v(REN) val={half} rise=3",
    ]
    lines += [".control", "set num_threads=1", "tran 10p 12.2n"] + measures + [".endc", ".end"]
    return "\n".join(lines)


def simulate(name, corner):
    found = kit.values(kit.run(bench(corner), title=f"sawtail_ctrl at {name}"))
    wanted = [f"{edge}_{signal.lower()}" for signal in ENABLES + ("GATE_N", "ADDRESS_GATE_N") for edge in ("rise", "fall")]
    wanted += ["rise_clki", "fall_clki", "rise_se", "t_wwlr", "t_rwlr", "t_ren", "t_wwlen", "t_gate", "t_address_gate", "t_dl0",
               "t_wa0", "t_ra0",
               "t_wen", "dq_rise", "dq_fall", "done_to_ren", "ren_end", "ren_restart", "done_fall", "hold_set",
               "hold_clear", "rise_ren_3"]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RuntimeError(f"{name}: no {', '.join(missing)}")
    return found


def input_capacitance(corner):
    """Gate charge drawn on one rising edge of each kind of input, at one corner (fF)."""
    vdd = corner["vdd"]
    kinds = {"CLK": 1.0, "WE": 2.0, "DONE0": 3.0, "WWLR": 4.0}
    lines = [kit.header(corner), f".include {CELLS}", f".include {CTRL}", "vdd VDD 0 {vdd}"]
    connect = {port: "0" for port in ports()}
    connect.update({"VDD": "VDD", **{kind: kind for kind in kinds}})
    connect.update({f"DONE{i}": "VDD" for i in range(1, 16)})
    for port in ports():
        if re.fullmatch(r"WWLEN|WEN|REN|PRE_B|NTAIL_EN|ASLEEP|WA\d|RA\d|DL\d+", port):
            connect[port] = port
    lines += [f"v{kind.lower()} {kind} 0 pwl(0 0 {time}n 0 {time + EDGE}n {vdd})" for kind, time in kinds.items()]
    lines.append("xctrl " + " ".join(connect.values()) + " sawtail_ctrl")
    lines += [".control", "set num_threads=1", "tran 2p 5n"]
    lines += [f"meas tran q_{kind.lower()} integ i(v{kind.lower()}) from={time - 0.05}n to={time + 0.4}n"
              for kind, time in kinds.items()]
    lines += [".endc", ".end"]
    found = kit.values(kit.run("\n".join(lines), title="sawtail_ctrl input charge"))
    return {kind: abs(found[f"q_{kind.lower()}"]) / vdd * 1e15 for kind in kinds}


def transistors():
    """Devices of sawtail_ctrl, standard cells expanded."""
    counts, cell = {}, None
    for line in CELLS.read_text().splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
            counts[cell] = 0
        elif cell and line.startswith("X") and "fet_" in line:
            counts[cell] += 1
    total = 0
    for line in CTRL.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            total += counts[words[-1]]
    return total


def main():
    corners = kit.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        charge = pool.submit(input_capacitance, corners["tt"])
        results = dict(zip(corners, pool.map(lambda item: simulate(*item), corners.items())))
        capacitance = charge.result()

    rows = []
    for name, found in results.items():
        ps = {key: value * 1e12 for key, value in found.items()}
        fall_clock = (RISES[0] + HIGH + EDGE / 2) * 1e3
        fall_second = (RISES[1] + HIGH + EDGE / 2) * 1e3
        changes = [ps["t_dl0"], ps["t_wen"]]
        addresses = [ps["t_wa0"], ps["t_ra0"]]
        first_change, last_change = min(changes), max(changes)
        rows.append({
            "corner": name,
            **{f"clk_{signal.lower()}_rise_ps": round(ps[f"rise_{signal.lower()}"], 1) for signal in ENABLES},
            **{f"clk_{signal.lower()}_fall_ps": round(ps[f"fall_{signal.lower()}"], 1) for signal in ENABLES},
            "clk_clki_rise_ps": round(ps["rise_clki"], 1),
            "clk_clki_fall_ps": round(ps["fall_clki"], 1),
            "clk_se_rise_code3_ps": round(ps["rise_se"], 1),
            "clk_gate_n_rise_ps": round(ps["rise_gate_n"], 1),
            "clk_address_gate_n_rise_ps": round(ps["rise_address_gate_n"], 1),
            "latch_dq_rise_ps": round(ps["dq_rise"], 1),
            "latch_dq_fall_ps": round(ps["dq_fall"], 1),
            "gate_n_open_to_wen_ps": round(ps["t_wen"] - ps["t_gate"], 1),
            "clkfall_wwlr_ps": round(ps["t_wwlr"] - fall_clock, 1),
            "clkfall_rwlr_ps": round(ps["t_rwlr"] - fall_clock, 1),
            "clkfall_gate_n_ps": round(ps["t_gate"] - fall_clock, 1),
            "clkfall_first_latch_change_ps": round(first_change - fall_clock, 1),
            "latch_settled_before_next_edge_ps": round((RISES[1] + EDGE / 2) * 1e3 - last_change, 1),
            "latch_settled_before_next_wwlen_ps":
                round((RISES[1] + EDGE / 2) * 1e3 + ps["rise_wwlen"] - last_change, 1),
            "latches_wait_replicas": int(first_change > max(ps["t_wwlr"], ps["t_rwlr"], ps["t_gate"])),
            "clkfall_address_gate_n_ps": round(ps["t_address_gate"] - fall_clock, 1),
            "address_latches_wait_enables": int(min(addresses) > ps["t_address_gate"] > max(ps["t_ren"], ps["t_wwlen"])),
            "address_latches_settled_before_next_edge_ps": round((RISES[1] + EDGE / 2) * 1e3 - max(addresses), 1),
            "read_address_settled_before_next_ren_ps":
                round((RISES[1] + EDGE / 2) * 1e3 + ps["rise_ren"] - ps["t_ra0"], 1),
            "write_address_settled_before_next_wwlen_ps":
                round((RISES[1] + EDGE / 2) * 1e3 + ps["rise_wwlen"] - ps["t_wa0"], 1),
            "done_to_ren_fall_ps": round(ps["done_to_ren"], 1),
            "ren_waits_for_last_done": int(found["done_to_ren"] > 0),
            "ren_end_before_clock_fall_ps": round(fall_second - ps["ren_end"], 1),
            "done_low_before_clock_fall_ps": round(fall_second - ps["done_fall"], 1),
            "ren_restarts_after_next_edge": int(found["ren_restart"] > (RISES[2] + EDGE / 2) * 1e-9),
            "hold_before_clock_fall_v": round(found["hold_set"], 3),
            "hold_while_clock_low_v": round(found["hold_clear"], 3),
            "clk_ren_rise_after_hold_ps": round(ps["rise_ren_3"], 1),
        })

    buffer = io.StringIO()
    buffer.write("# generated by sizing/ctrl.py\n")
    table = csv.DictWriter(buffer, fieldnames=list(rows[0]), lineterminator="\n")
    table.writeheader()
    table.writerows(rows)
    buffer.write("# input capacitance at tt (fF): "
                 + ", ".join(f"{kind} {value:.1f}" for kind, value in capacitance.items()) + "\n")
    buffer.write(f"# transistors: {transistors()}\n")
    OUT.write_text(buffer.getvalue())

    for key in rows[0]:
        print(f"{key:34}" + "".join(f"{str(row[key]):>10}" for row in rows))
    print("input capacitance at tt (fF):", ", ".join(f"{kind} {value:.1f}" for kind, value in capacitance.items()))
    print("transistors:", transistors())


if __name__ == "__main__":
    main()
