#!/usr/bin/env python3
"""Rerun the conv deck of a signoff run up to a given time, writing RAMP, block 1's SN, OUT and
WR, and BITX for the plane plot.

The folder is the conv bench's corner folder of a signoff run (spec/conv/tt), which holds the
flattened deck and its cells; the run's spice folder supplies ngspice's start-up file.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

NODES = "v(xslice.ramp) v(xslice.xb1.sn) v(xslice.xb1.xcmp.out) v(xslice.xb1.wr) v(xslice.bitx)"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="spec/conv/tt of a signoff run")
    parser.add_argument("out", type=Path, help="folder for the deck and plane.dat")
    parser.add_argument("--stop", default="80u")
    args = parser.parse_args()

    deck = (args.run / "run.sp").read_text()
    if not re.search(r"^tran \S+ 580u", deck, re.MULTILINE):
        sys.exit(f"{args.run}/run.sp: no 'tran ... 580u' line")
    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.run / "cells.spice", args.out / "cells.spice")

    lines = []
    for line in deck.splitlines():
        if line.startswith(("meas ", "let p", "echo ")):
            continue
        if line.startswith("tran "):
            lines.append(f"save {NODES}")
            lines.append(re.sub(r"580u", args.stop, line, count=1))
            lines.append(f"wrdata plane.dat {NODES}")
            continue
        lines.append(line)
    (args.out / "run.sp").write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(args.run.parents[2] / "spice"))
    with open(args.out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (args.out / "plane.dat").exists():
        sys.exit(f"ngspice failed, see {args.out}/run.log")


if __name__ == "__main__":
    main()
