"""Sense-enable delay of sawtail_delay on the read decoder's replica row, against trim code at every locked corner.

Writes sizing/tables/delay.csv. SE is taken at 10% of the supply from the selected read wordline's 50% point, and
each step is turned into read-0 bitline movement with the corner's slope. With --samples N, N fixed-seed mismatch
samples of RWLR to SE at code 5 give the delay line's own spread at every corner. The same runs with the line's
rail tied to VDD give the header's cost, and separate runs give the standby current awake and asleep and the
rail's wake-up time.
"""

import argparse
import csv
import io
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit
from sawtail import waveform
from sawtail.measure import first_crossing, trough, value_at

DELAY = kit.ROOT / "spice" / "sawtail_delay.spice"
ROWDEC = kit.ROOT / "spice" / "sawtail_rowdec.spice"
CELLS = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OUT = Path(__file__).resolve().parent / "tables" / "delay.csv"

# Read-0 bitline slope (V/ns) and lag from RWL's 50% point to the start of the fall (ns), model bench, extracted
# column, before this delay line
SLOPE = {"tt": 3.73, "ss_cold": 2.42, "ff_hot": 5.12, "sf_cold": 3.62, "fs_hot": 2.12}
LAG = {"tt": 0.056, "ss_cold": 0.116, "ff_hot": 0.029, "sf_cold": 0.079, "fs_hot": 0.083}

# Code 7 must land before the bitline has fallen this far, so that it fails, and every step must move the
# bitline by a similar amount.
FAIL_V = 0.15
STEP_MV = (170, 260)

# SE load: 16 sense amplifiers at 11.1 fF of SE charge each (sizing/tables/sense.csv, tt) and 20 fF of wire
LOAD = "200f"
# the selected read wordline: 16 read access gates and the drawn wire
WORDLINE_GATES, WORDLINE_WIRE = 16, "45f"

# two reads at 200 MHz and 45% duty, the second after the ramp has reset
PERIOD_NS, HIGH_NS, FIRST_NS = 5.0, 2.25, 1.0
MISMATCH_CODE = 5

# standby: clock stopped, IN low, trim at code 5; SLEEP falls 2 ns into the wake-up run, the first read one cycle on
STANDBY_CODE = 5
IDLE_NS = 40.0
WAKE_FALL_NS = 2.0


def deck(corner, mismatch_seed=None, codes=range(8), delay=DELAY):
    vdd = corner["vdd"]
    wordlines = " ".join(f"WL{row}" for row in range(16))
    junctions = kit.junctions(0.42)
    lines = [kit.header(corner, mismatch_seed is not None)]
    if mismatch_seed is not None:
        lines.append(f".option seed={mismatch_seed}")
    lines += [
        f".include {CELLS}", f".include {ROWDEC}", f".include {delay}",
        "vdd VDD 0 {vdd}", "vsleep SLEEP 0 0",
        f"vclk clk 0 pulse(0 {vdd} {FIRST_NS - 0.15}n 50p 50p {HIGH_NS - 0.05}n {PERIOD_NS}n)",
        "xbuffer clk 0 0 VDD VDD EN sky130_fd_sc_hd__buf_4", "cen EN 0 20f",
        "vaddress A 0 0",
        f"xdec A A A A EN SLEEP {wordlines} WLR VDD 0 sawtail_rowdec",
        *[f"vtrim{bit} TRIM{bit} 0 0" for bit in range(3)],
        "xdelay WLR TRIM0 TRIM1 TRIM2 SLEEP SE VDD 0 sawtail_delay", f"cse SE 0 {LOAD}",
    ]
    for row in range(16):
        lines.append(f"cwire{row} WL{row} 0 {WORDLINE_WIRE}")
        if row:
            lines.append(f"cgates{row} WL{row} 0 8f")
    lines += [f"XMgate{gate} 0 WL0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions}"
              for gate in range(WORDLINE_GATES)]
    lines += [".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"tran 2p {FIRST_NS + PERIOD_NS + 2.4}n 0 5p",
                  f"write code{code}.raw v(WL0) v(WLR) v(SE) v(xdelay.ramp) v(xdelay.vse)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"])


def figures(waves, vdd):
    time = waves.time
    wordline, replica, se = waves["v(wl0)"], waves["v(wlr)"], waves["v(se)"]
    rise = first_crossing(time, wordline, vdd / 2, 1)
    replica_rise = first_crossing(time, replica, vdd / 2, 1)
    sense = first_crossing(time, se, 0.1 * vdd, 1, rise - 0.5e-9)
    top = first_crossing(time, se, 0.9 * vdd, 1, sense)
    fall = first_crossing(time, wordline, vdd / 2, -1, rise)
    replica_fall = first_crossing(time, replica, vdd / 2, -1, replica_rise)
    off = first_crossing(time, se, vdd / 2, -1, replica_fall - 0.2e-9)
    second = first_crossing(time, wordline, vdd / 2, 1, fall)
    second_sense = first_crossing(time, se, 0.1 * vdd, 1, second - 0.5e-9)
    return {"se_ps": (sense - rise) * 1e12, "second_ps": (second_sense - second) * 1e12,
            "from_rwlr_ps": (sense - replica_rise) * 1e12, "rwlr_lead_ps": (rise - replica_rise) * 1e12,
            "rwlr_fall_lag_ps": (replica_fall - fall) * 1e12, "se_rise_ps": (top - sense) * 1e12,
            "se_off_ps": (off - replica_fall) * 1e12,
            "sag_mv": (vdd - trough(time, waves["v(xdelay.vse)"], replica_rise, off)) * 1e3,
            "reset_mv": (vdd - value_at(time, waves["v(xdelay.ramp)"], second - 0.3e-9)) * 1e3}


def sweep(name, corner):
    """figures() at every code, with RWLR to SE of the same line with its rail tied to VDD beside them."""
    found = {}
    for tied in (True, False):
        with tempfile.TemporaryDirectory() as folder:
            delay = kit.tied(DELAY, folder) if tied else DELAY
            kit.run(deck(corner, delay=delay), folder, title=f"sawtail_delay on the replica row at {name}")
            for code in range(8):
                result = figures(waveform.read(Path(folder) / f"code{code}.raw"), corner["vdd"])
                if tied:
                    found[code] = {"tied_ps": result["from_rwlr_ps"]}
                else:
                    found[code].update(result)
    return found


def standby(name, corner, asleep):
    """Supply current of the line alone with the clock stopped, its highest SE level and its rail at the end."""
    vdd = corner["vdd"]
    lines = [
        kit.header(corner), f".include {DELAY}",
        "vdd VDD 0 {vdd}", f"vsleep SLEEP 0 {vdd if asleep else 0}", "vin IN 0 0",
        *[f"vtrim{bit} TRIM{bit} 0 {vdd if STANDBY_CODE >> bit & 1 else 0}" for bit in range(3)],
        "xdelay IN TRIM0 TRIM1 TRIM2 SLEEP SE VDD 0 sawtail_delay", f"cse SE 0 {LOAD}",
        ".control", "set num_threads=1",
        f"tran 0.5n {IDLE_NS}n",
        f"meas tran supply avg i(vdd) from={IDLE_NS / 2}n to={IDLE_NS}n",
        f"meas tran sense max v(SE) from=0 to={IDLE_NS}n",
        f"meas tran rail find v(xdelay.vse) at={IDLE_NS}n",
        ".endc", ".end",
    ]
    found = kit.values(kit.run("\n".join(lines), title=f"sawtail_delay standby at {name}"))
    return {"current_na": -found["supply"] * 1e9, "se_mv": found["sense"] * 1e3, "rail_v": found["rail"]}


def wake(name, corner):
    """Time for the rail to come within 1% of VDD after SLEEP falls, from a rail fully discharged in sleep, and
    how much later SE rises in the first read than in the next, both at code 5 with IN from an ideal edge."""
    vdd = corner["vdd"]
    read = WAKE_FALL_NS + PERIOD_NS
    lines = [
        kit.header(corner), f".include {CELLS}", f".include {DELAY}",
        "vdd VDD 0 {vdd}",
        f"vrequest request 0 pwl(0 {vdd} {WAKE_FALL_NS - 0.05}n {vdd} {WAKE_FALL_NS + 0.05}n 0)",
        "xsleep request 0 0 VDD VDD SLEEP sky130_fd_sc_hd__buf_4",
        *kit.sleep_gates("SLEEP", [ROWDEC, ROWDEC]),
        f"vin IN 0 pulse(0 {vdd} {read - 0.05}n 100p 100p {HIGH_NS - 0.1}n {PERIOD_NS}n)",
        *[f"vtrim{bit} TRIM{bit} 0 {vdd if STANDBY_CODE >> bit & 1 else 0}" for bit in range(3)],
        "xdelay IN TRIM0 TRIM1 TRIM2 SLEEP SE VDD 0 sawtail_delay", f"cse SE 0 {LOAD}",
        ".ic v(xdelay.vse)=0",
        ".control", "set num_threads=1",
        f"tran 2p {read + PERIOD_NS + 2.4}n 0 5p",
        f"meas tran sleep_fall when v(SLEEP)={vdd / 2} fall=1",
        f"meas tran awake when v(xdelay.vse)={0.99 * vdd} rise=1",
        f"meas tran first when v(SE)={0.1 * vdd} rise=1",
        f"meas tran second when v(SE)={0.1 * vdd} rise=2",
        ".endc", ".end",
    ]
    found = kit.values(kit.run("\n".join(lines), title=f"sawtail_delay wake-up at {name}"))
    for key in ("sleep_fall", "awake", "first", "second"):
        if key not in found:
            raise RuntimeError(f"wake-up at {name}: no {key}")
    return {"wake_ns": (found["awake"] - found["sleep_fall"]) * 1e9,
            "wake_se_ps": (found["first"] + PERIOD_NS * 1e-9 - found["second"]) * 1e12}


def per_corner(name, corner):
    awake, asleep = standby(name, corner, False), standby(name, corner, True)
    return {"awake_na": awake["current_na"], "asleep_na": asleep["current_na"], "se_asleep_mv": asleep["se_mv"],
            "rail_asleep_v": asleep["rail_v"], **wake(name, corner)}


def sample(name, corner, seed):
    with tempfile.TemporaryDirectory() as folder:
        kit.run(deck(corner, seed, [MISMATCH_CODE]), folder, title=f"sawtail_delay sample {seed} at {name}")
        found = figures(waveform.read(Path(folder) / f"code{MISMATCH_CODE}.raw"), corner["vdd"])
    return found["from_rwlr_ps"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=0)
    options = parser.parse_args()
    corners = kit.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(corners, pool.map(lambda item: sweep(*item), corners.items())))
        sleep = dict(zip(corners, pool.map(lambda item: per_corner(*item), corners.items())))
        spread = {}
        if options.samples:
            jobs = [(name, seed) for name in corners for seed in range(1, options.samples + 1)]
            times = list(pool.map(lambda job: sample(job[0], corners[job[0]], job[1]), jobs))
            for name in corners:
                spread[name] = float(np.std([t for (which, _), t in zip(jobs, times) if which == name], ddof=1))

    buffer = io.StringIO()
    table = csv.writer(buffer, lineterminator="\n")
    table.writerow(["# generated by sizing/delay.py"])
    table.writerow(["corner", "code", "se_from_rwl_ps", "second_read_ps", "bitline_mv", "step_ps", "step_mv",
                    "se_from_rwlr_ps", "rwlr_lead_ps", "rwlr_fall_lag_ps", "se_rise_ps", "se_off_ps", "reset_mv",
                    "se_from_rwlr_tied_ps", "header_cost_ps", "rail_sag_mv"])
    failures = []
    for name, codes in found.items():
        slope, lag = SLOPE[name], LAG[name]
        print(f"{name}: code 7 at most {(lag + FAIL_V / slope) * 1e3:.0f} ps after RWL")
        print(f"  {'code':>4} {'SE ps':>7} {'2nd':>7} {'mV':>6} {'step ps':>8} {'step mV':>8}")
        for code, result in codes.items():
            step = result["se_ps"] - codes[code + 1]["se_ps"] if code < 7 else float("nan")
            millivolts = max(0.0, result["se_ps"] * 1e-3 - lag) * slope * 1e3
            table.writerow([name, code, *(round(value, 1) for value in (
                result["se_ps"], result["second_ps"], millivolts, step, step * slope, result["from_rwlr_ps"],
                result["rwlr_lead_ps"], result["rwlr_fall_lag_ps"], result["se_rise_ps"], result["se_off_ps"],
                result["reset_mv"], result["tied_ps"], result["from_rwlr_ps"] - result["tied_ps"], result["sag_mv"]))])
            print(f"  {code:4} {result['se_ps']:7.1f} {result['second_ps']:7.1f} {millivolts:6.0f} {step:8.1f} "
                  f"{step * slope:8.0f}")
            if code < 7 and not STEP_MV[0] <= step * slope <= STEP_MV[1]:
                failures.append(f"{name}: step {code} to {code + 1} moves the bitline {step * slope:.0f} mV")
        last = codes[7]
        print(f"  RWLR leads RWL by {last['rwlr_lead_ps']:.0f} ps and falls {last['rwlr_fall_lag_ps']:.0f} ps after "
              f"it; SE rises in {last['se_rise_ps']:.0f} ps and falls {codes[0]['se_off_ps']:.0f} ps after RWLR; "
              f"ramp {codes[0]['reset_mv']:.1f} mV short of VDD before the second read")
        if last["se_ps"] > (lag + FAIL_V / slope) * 1e3:
            failures.append(f"{name}: code 7 lands {last['se_ps']:.0f} ps after RWL")
        if last["rwlr_fall_lag_ps"] <= 0:
            failures.append(f"{name}: RWLR falls before RWL")
        vdd = corners[name]["vdd"]
        sag = max(result["sag_mv"] for result in codes.values())
        cost = max(result["from_rwlr_ps"] - result["tied_ps"] for result in codes.values())
        figures_asleep = sleep[name]
        print(f"  rail sags at most {sag:.0f} mV ({sag / vdd / 10:.2f}% of VDD), header costs at most {cost:.1f} ps; "
              f"standby {figures_asleep['awake_na']:.3g} nA awake and {figures_asleep['asleep_na']:.3g} nA asleep; "
              f"rail back within 1% {figures_asleep['wake_ns']:.2f} ns after SLEEP falls")
        if sag > 0.05 * vdd * 1e3:
            failures.append(f"{name}: rail sags {sag:.0f} mV")
        if figures_asleep["se_asleep_mv"] > 100:
            failures.append(f"{name}: SE reaches {figures_asleep['se_asleep_mv']:.0f} mV in sleep")
        if figures_asleep["wake_ns"] > PERIOD_NS:
            failures.append(f"{name}: rail back only {figures_asleep['wake_ns']:.2f} ns after SLEEP falls")
        if name in spread:
            print(f"  RWLR to SE at code {MISMATCH_CODE} over {options.samples} samples: sigma {spread[name]:.2f} ps, "
                  f"{spread[name] * slope:.1f} mV of bitline")
    devices = sum(line.startswith("XM") for line in DELAY.read_text().splitlines())
    buffer.write(f"# transistors: {devices}\n")
    for name, figures_asleep in sleep.items():
        buffer.write(f"# {name}: standby at code {STANDBY_CODE} {figures_asleep['awake_na']:.4g} nA with SLEEP low, "
                     f"{figures_asleep['asleep_na']:.4g} nA with SLEEP high (SE {figures_asleep['se_asleep_mv']:.3g} mV, "
                     f"rail {figures_asleep['rail_asleep_v']:.3g} V); rail within 1% of VDD "
                     f"{figures_asleep['wake_ns']:.3g} ns after SLEEP falls, first read's SE "
                     f"{figures_asleep['wake_se_ps']:.3g} ps behind the next\n")
    for name, sigma in spread.items():
        buffer.write(f"# {name}: RWLR to SE at code {MISMATCH_CODE}, sigma {sigma:.2f} ps over {options.samples} "
                     "mismatch samples\n")
    OUT.write_text(buffer.getvalue())
    print("transistors:", devices)
    print("\n".join(failures) or "every corner meets the code 7 and step targets")


if __name__ == "__main__":
    main()
