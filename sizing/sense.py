"""Decision time, input load and offset of the read sense amplifier."""

import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

SPICE = kit.ROOT / "spice"
CELLS = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OUT = Path(__file__).resolve().parent / "tables" / "sense.csv"

# IN floats on this, the reference on the amplifier's own capacitor, so kickback is included on both. Equal
# capacitors make the kickback common mode; the drawn column's RBL and REF both hold 20.4 fF at tt.
RBL_REST_FF = 10
SEEDS = range(1, 21)
STEPS = 6
STEP = "5p"


def standard_cells():
    """The kit's netlists of just the standard cells the amplifier uses; the whole library is slow to load."""
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", (SPICE / "sawtail_sense.spice").read_text()))
    library = CELLS.read_text()
    return "\n".join(re.search(rf"^\.subckt {name} .*?^\.ends", library, re.S | re.M)[0] for name in sorted(used))


def bench(corner, inputs, holds, mismatch=False, seed=None, measures=(), stop="3.2n", step="1p"):
    """Amplifiers xsa0.. with IN floating at VREF + inputs[k] and the hold latch preset to holds[k]."""
    vdd = corner["vdd"]
    lines = [kit.header(corner, mismatch), standard_cells(), f".include {SPICE / 'sawtail_sense.spice'}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += ["vvdd vdd 0 {vdd}", "vref vref 0 {vdd-0.2}",
              f"vpre pre_b 0 pwl 0 0 0.05n 0 0.1n {vdd}",
              f"vse se 0 pwl 0 0 0.15n 0 0.25n {vdd} 1.65n {vdd} 1.75n 0"]
    preset = []
    for copy, (difference, hold) in enumerate(zip(inputs, holds)):
        # IN is set through a copy of the column's precharge device, which opens with the reference's switch
        lines += [f"vin{copy} src{copy} 0 {vdd - 0.2 + difference}",
                  f"xpre{copy} in{copy} pre_b src{copy} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 "
                  "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xsa{copy} in{copy} vref pre_b se q{copy} done{copy} vdd 0 sawtail_sense",
                  f"cin{copy} in{copy} 0 {RBL_REST_FF}f", f"cq{copy} q{copy} 0 20f", f"cdone{copy} done{copy} 0 20f"]
        preset.append(f"v(xsa{copy}.hold)={vdd if hold else 0} v(xsa{copy}.holdb)={0 if hold else vdd}")
    lines += [".ic " + " ".join(preset), ".control", "set num_threads=1", f"tran {step} {stop}", *measures, ".endc", ".end"]
    return "\n".join(lines)


def timing(corner):
    """SE rises at 0.2 ns and falls at 1.7 ns; IN starts 50 mV above VREF (Q rises) or below (Q falls)."""
    vdd, half, figures = corner["vdd"], corner["vdd"] / 2, {}
    for label, difference, hold, falls in (("rise", 0.05, 0, "outa"), ("fall", -0.05, 1, "outb")):
        measures = [f"meas tran q when v(q0)={half} cross=1",
                    f"meas tran done when v(done0)={half} rise=1",
                    f"meas tran latch when v(xsa0.{falls})={half} fall=1",
                    f"meas tran cleared when v(done0)={half} fall=1",
                    "meas tran charge integ i(vse) from=0.1n to=0.3n",
                    "meas tran vref_charge integ i(vref) from=0.15n to=1.65n",
                    "meas tran in_low min v(in0) from=0.15n to=1.65n"]
        found = kit.values(kit.run(bench(corner, [difference], [hold], measures=measures), title="sense timing"))
        figures |= {f"se_to_q_{label}_ps": (found["q"] - 0.2e-9) * 1e12,
                    f"se_to_done_{label}_ps": (found["done"] - 0.2e-9) * 1e12,
                    f"hold_and_buffer_{label}_ps": (found["q"] - found["latch"]) * 1e12,
                    f"done_reset_{label}_ps": (found["cleared"] - 1.7e-9) * 1e12,
                    f"in_kick_{label}_mv": (vdd - 0.2 + difference - found["in_low"]) * 1e3}
        figures["se_cap_ff"] = -found["charge"] / vdd * 1e15
        figures["vref_charge_fc"] = found["vref_charge"] * 1e15
    return figures


def offsets(corner, copies, mismatch=False, seed=None):
    """IN - VREF at which each copy turns over, by bisection run on every copy at once."""
    low, high = [-0.048] * copies, [0.048] * copies
    for _ in range(STEPS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        measures = [f"meas tran decided{copy} find v(q{copy}) at=1.45n" for copy in range(copies)]
        deck = bench(corner, middle, [0] * copies, mismatch, seed, measures, stop="1.5n", step=STEP)
        found = kit.values(kit.run(deck, title="sense offset"))
        for copy in range(copies):
            if found[f"decided{copy}"] > corner["vdd"] / 2:
                high[copy] = middle[copy]
            else:
                low[copy] = middle[copy]
    return [(a + b) / 2 for a, b in zip(low, high)]


def corner_figures(item):
    name, corner = item
    return name, timing(corner) | {"offset_mv": offsets(corner, 1)[0] * 1e3}


def main(copies):
    corners = kit.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(corner_figures, corners.items()))
        found = pool.map(lambda seed: offsets(corners["tt"], copies, True, seed), SEEDS)
        samples = [value * 1e3 for values in found for value in values]
    results["tt"] |= {"mismatch_samples": len(samples), "mismatch_mean_mv": statistics.mean(samples),
                      "mismatch_sigma_mv": statistics.stdev(samples)}

    kit.write_figures(OUT, "sizing/sense.py", results)
    print(f"{len(samples)} mismatch samples at tt, {len(SEEDS)} seeds:", " ".join(f"{value:.1f}" for value in samples))


if __name__ == "__main__":
    # An optional count of amplifiers per seed gives more mismatch samples (5 takes under 3 minutes).
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 1)
