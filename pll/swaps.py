"""Close the loop on behavioural stand-ins, then put each group of blocks back on transistors in turn."""

import argparse
import subprocess
import sys
from pathlib import Path

from pll.loopbench import BLOCKS

STEPS = [
    ("stand-ins", []),
    ("pump, followers and bias", ["cp", "follower", "bias"]),
    ("phase detector and calibration path", ["pfd", "calpump", "screfi", "ccal", "wincmp"]),
    ("divider chain and buffers", ["iqdiv", "buf1", "obuf", "half", "c2c", "tspc4"]),
    ("oscillator", ["vco", "coil"]),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/swaps")
    parser.add_argument("--first", type=int, default=0, help="index of the first step to run")
    args = parser.parse_args(argv)
    real = {"loop_filter"}
    failed = 0
    for index, (name, blocks) in enumerate(STEPS):
        real |= set(blocks)
        if index < args.first:
            continue
        stand_ins = [block for block in BLOCKS if block not in real]
        folder = Path(args.folder) / f"step{index}"
        print(f"# step {index}: {name} on transistors; stand-ins: {', '.join(stand_ins) or 'none'}", flush=True)
        done = subprocess.run([sys.executable, "-m", "pll.loopbench", "--folder", str(folder),
                               "--stand-in", ",".join(stand_ins)])
        failed += done.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
