"""Sense-enable delay of every code: the delay line started by the read decoder's replica row, with SE on the
amplifiers of all 16 columns. Run by signoff once for each corner. Prints each code's delay from the replica
wordline to the sense point and the smallest step between adjacent codes.

The model bench makes the same run for its parameters. This bench holds the step row on its own, so that the row's
planted fault reruns one short deck at each corner and not the whole model bench.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawtail import blocks, trim  # noqa: E402


def main():
    corner = blocks.Corner.from_environment()
    blocks.simulate(corner, "delay", blocks.delay_deck(corner))
    delays = blocks.delay_figures(corner)
    print(f"column_extracted = {int(corner.kind == 'extracted')}")
    for code in trim.CODES:
        print(f"delay_code{code}_ps = {delays[code] * 1e12:.2f}")
    print(f"se_step_min_ps = {blocks.smallest_step(delays) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
