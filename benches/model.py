"""Model bench: block runs at the corner, the model and its trim in Icarus, and the transistor read."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import blocks, deck, measure, production, rig, trim, waveform  # noqa: E402

VREF_DROP_V = 0.2
SOURCES = [ROOT / "benches" / "model_access_tb.sv", ROOT / "model" / "sawtail.sv"]
ACCESS = re.compile(r"(?m)^model_access code=(\d) read0_ns=([0-9.]+) read1_ns=([0-9.]+)$")
MISREAD = "model_access_tb: read of row"

# transistor read path, the trim bench's schedule: a read of 1 (Q rises), then a read of the 0 written in the first
# cycle (Q falls), each beside a write of the opposite value in the same column
READ_ONE, WRITTEN_ZERO, WRITTEN_ONE = 5, 9, 10
CYCLES = [{"write": (WRITTEN_ZERO, [0] * 16), "read": READ_ONE},
          {"write": (WRITTEN_ONE, [1] + [0] * 15), "read": WRITTEN_ZERO}]
STORED = {row: 0 for row in range(16)} | {READ_ONE: 1, WRITTEN_ZERO: 1}
FIRST_EDGE_NS = 1.0
READ_NS = 3.5
MAX_STEP_NS = 0.05


# model

def model_trim(folder, params):
    """Fastest passing and chosen code of the March C- self-test on the model, or the reason there are none."""
    try:
        fastest, chosen, _ = production.production(params, folder / "march")
    except trim.TrimError as error:
        return None, None, str(error)
    return fastest, chosen, None


def model_reads(folder, params):
    """Clock to Q of the read of 0 and of 1 at every code, None where the model misread."""
    binary = folder / "model_access.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], capture_output=True,
                          text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    reads = {}
    for code in trim.CODES:
        done = subprocess.run(["vvp", "-n", str(binary), f"+trim={code}", f"+sawtail_params={params}"],
                              capture_output=True, text=True, timeout=120)
        log = done.stdout + done.stderr
        (folder / f"model_code{code}.log").write_text(log)
        found = ACCESS.findall(done.stdout)
        if done.returncode == 0 and len(found) == 1 and int(found[0][0]) == code:
            reads[code] = (float(found[0][1]), float(found[0][2]))
        elif done.returncode and MISREAD in log:
            reads[code] = None
        else:
            raise RuntimeError(f"the model run at code {code} failed: see model_code{code}.log")
    return reads


# transistors

def edge(cycle):
    return (FIRST_EDGE_NS + cycle * 5.0) * 1e-9


def transistor_deck(corner, codes):
    vdd = corner.vdd
    lines = ["* transistor read path", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'benches' / 'supplies.spice'}",
             *rig.lines(CYCLES, STORED, codes[0], corner.kind, first=FIRST_EDGE_NS),
             ".save v(clk) v(q0) v(trim0) v(trim1) v(trim2)", ".control", "set num_threads=1",
             f"stop when time > {edge(1) + 0.2e-9:.4e} when v(q0) < {0.2 * vdd:.4f}"]
    for code in codes:
        lines += [*blocks.alter_code(code, vdd),
                  f"tran 0.1n {edge(1) * 1e9 + READ_NS:.3f}n 0 {MAX_STEP_NS}n uic", f"write read{code}.raw",
                  "destroy all"]
    return lines + [".endc", ".end"]


def transistor_read(corner, code):
    """Whether both reads were right, and the worse clock to Q in seconds."""
    vdd = corner.vdd
    waves = waveform.read(corner.folder / f"read{code}.raw")
    for bit in range(3):
        level = waves[f"v(trim{bit})"][-1]
        if (level > vdd / 2) != bool(code >> bit & 1):
            raise blocks.BlockError(f"TRIM{bit} is not at code {code} in its run")
    clock = measure.rising_edges(waves, "v(clk)", vdd)
    if len(clock) < 2:
        raise blocks.BlockError(f"the transistor run of code {code} ended before its second read")
    q = waves["v(q0)"]
    window = (waves.time > clock[0]) & (waves.time < clock[1])
    rises = measure.crossings(waves.time[window], q[window], vdd / 2, 1)
    falls = measure.crossings(waves.time[waves.time > clock[1]], q[waves.time > clock[1]], vdd / 2, -1)
    one = len(rises) == 1 and measure.value_at(waves.time, q, clock[1]) > 0.8 * vdd
    zero = len(falls) == 1 and q[-1] < 0.25 * vdd
    if not (one and zero):
        return False, None
    return True, max(rises[0] - clock[0], falls[0] - clock[1])


def transistor_runs(corner, committed):
    """Code 7 and the committed code, then the codes between them while code 7 fails, then the codes below the
    committed one while none has passed. So the fastest passing code is found, and the committed code always runs."""
    results = {}
    batches = (sorted({7, committed}, reverse=True), list(range(6, committed, -1)), list(range(committed - 1, -1, -1)))
    for index, batch in enumerate(batches):
        passed = [code for code, (ok, _) in results.items() if ok]
        if not batch or 7 in passed or (index == 2 and passed):
            continue
        name = f"transistors{batch[0]}"
        blocks.simulate(corner, name, transistor_deck(corner, batch), timeout=1800)
        results |= {code: transistor_read(corner, code) for code in batch}
    return results


def fastest(passed):
    codes = [code for code in sorted(passed) if passed[code]]
    return max(codes) if codes else None


def main():
    corner = blocks.Corner.from_environment()
    committed = deck.corner_code(corner.process)
    params = corner.folder / "model.params"
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(transistor_runs, corner, committed)
        values, comments, step_min, (off, on), (awake, asleep) = blocks.parameters(corner, pool, committed)
        notes = [f"sawtail model parameters at {os.environ.get('SIGNOFF_CORNER', corner.process)}, "
                 f"from the block runs of benches/model.py ({corner.kind} column)"]
        blocks.write_params(params, values, notes, comments)
        edge_error = blocks.edge_figures(corner, values)
        reads = model_reads(corner.folder, params)
        model_fastest, model_chosen, trim_failure = model_trim(corner.folder, params)
        transistor = transistors.result()

    vref = values["vdd_v"] - VREF_DROP_V
    print(f"column_extracted = {int(corner.kind == 'extracted')}")
    for name in blocks.PARAMETERS:
        if not name.startswith(("standby", "sleep")):
            print(f"{name} = {values[name]:.6g}")
    print(f"se_step_min_ps = {step_min * 1e12:.2f}")
    print(f"zero_edge_margin_ps = {edge_error * 1e12:.1f}")
    for current, name in ((off, "standby_off_pa"), (on, "standby_on_pa")):
        if current is None:
            print(f"{name}: not resolved at this corner, under {blocks.CURRENT_FLOOR_A * 1e12:g} pA")
        else:
            print(f"{name} = {current * 1e12:.4g}")
    print(f"standby_supply_na = {values['standby_supply_a'] * 1e9:.4g}")

    # standby by block, awake and asleep, every copy of a block included
    for block in blocks.STANDBY_BLOCKS:
        print(f"standby_{block}_na = {awake[block] * 1e9:.4g}")
    print(f"standby_current_ua = {values['standby_supply_a'] * 1e6:.4g}")
    if asleep is None:
        print("sleep currents: the sleep deck does not settle at this corner, below 0 C it is not run")
    else:
        for block in blocks.STANDBY_BLOCKS:
            print(f"sleep_{block}_na = {asleep[block] * 1e9:.4g}")
        print(f"sleep_current_ua = {values['sleep_supply_a'] * 1e6:.4g}")
        decoders = [sum(modes[block] for block in ("wdec", "rdec")) for modes in (asleep, awake)]
        print(f"wordline_driver_cut_pct = {blocks.cut(*decoders):.2f}")
        print(f"write_driver_cut_pct = {blocks.cut(asleep['wdrv'], awake['wdrv']):.2f}")
        print(f"sleep_current_cut_pct = {blocks.cut(values['sleep_supply_a'], values['standby_supply_a']):.2f}")
    for code in trim.CODES:
        print(f"margin0_code{code}_mv = {blocks.margin_zero(values, code, vref) * 1e3:.1f}")
        if reads[code] is None:
            print(f"access_code{code}: the model misreads at this code")
        else:
            print(f"access_code{code}_ns = {max(reads[code]):.4f}")

    for code, (passed, access) in sorted(transistor.items(), reverse=True):
        shown = f"{access * 1e9:.4f} ns" if passed else "failed"
        print(f"transistors at code {code}: {shown}")
    transistor_fastest = fastest({code: passed for code, (passed, _) in transistor.items()})
    status = 0
    if trim_failure:
        print(f"the self-test on the model gives no code: {trim_failure}")
        status = 1
    else:
        print(f"model_fastest_code = {model_fastest}")
        print(f"model_chosen_code = {model_chosen}")
    if transistor_fastest is None:
        print("no code passes in the transistor read")
        status = 1
    else:
        print(f"transistor_fastest_code = {transistor_fastest}")
    print(f"committed_code = {committed}")
    passed, transistor_access = transistor[committed]
    if reads[committed] is None or not passed:
        print(f"the {'model' if reads[committed] is None else 'transistor read'} fails at the committed code")
        status = 1
    else:
        model_access = max(reads[committed])
        print(f"model_access_ns = {model_access:.4f}")
        print(f"transistor_access_ns = {transistor_access * 1e9:.4f}")
        error = 100 * abs(model_access - transistor_access * 1e9) / (transistor_access * 1e9)
        print(f"access_error_pct = {error:.2f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
