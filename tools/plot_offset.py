#!/usr/bin/env python3
"""Histogram of the offset after autozero and the raw offset over the seeded samples.

Reads each sample's run.log under the offset bench's folder of a signoff run
(spec/offset/tt_sample_N/run.log) for the lines vos_mv and vos_raw_mv.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGURE = re.compile(r"^\s*(vos_mv|vos_raw_mv)\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_samples(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    autozeroed, raw = [], []
    logs = sorted(folder.glob("tt_sample_*/run.log"))
    if not logs:
        sys.exit(f"no sample logs under {folder}")
    for log in logs:
        found = dict(FIGURE.findall(log.read_text()))
        if set(found) != {"vos_mv", "vos_raw_mv"}:
            sys.exit(f"{log}: vos_mv or vos_raw_mv missing")
        autozeroed.append(float(found["vos_mv"]))
        raw.append(float(found["vos_raw_mv"]))
    return np.array(autozeroed), np.array(raw)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="spec/offset of a signoff run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run named in the caption")
    args = parser.parse_args()

    autozeroed, raw = read_samples(args.folder)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0))
    left.hist(autozeroed, bins=12)
    left.set_xlabel("offset after autozero (mV)")
    left.set_ylabel("samples")
    left.set_title(f"sigma {autozeroed.std(ddof=1):.3f} mV, {len(autozeroed)} samples", fontsize=8)
    right.hist(raw, bins=12)
    right.set_xlabel("raw offset (mV)")
    right.set_title(f"sigma {raw.std(ddof=1):.2f} mV", fontsize=8)
    figure.suptitle(f"Comparator offset at tt ({args.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
