#!/usr/bin/env python3
"""RAMP, one block's SN, OUT and WR, and BITX through one bit plane of the conv bench.

The input is an ngspice wrdata file of the conv deck with the vectors RAMP, SN, OUT, WR and
BITX in that order (the deck's tran stopped after the plane, and its save and wrdata lines
naming v(xslice.ramp), v(xslice.xb1.sn), v(xslice.xb1.xcmp.out), v(xslice.xb1.wr) and
v(xslice.bitx)).
"""

import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--start-us", type=float, required=True)
    parser.add_argument("--stop-us", type=float, required=True)
    parser.add_argument("--run", required=True, help="the run named in the caption")
    args = parser.parse_args()

    data = np.loadtxt(args.data)
    if data.ndim != 2 or data.shape[1] != 10:
        raise SystemExit(f"{args.data}: expected 5 vectors (10 columns), got {data.shape}")
    time_us = data[:, 0] * 1e6
    keep = (time_us >= args.start_us) & (time_us <= args.stop_us)
    ramp, sn, out, wr, bitx = (data[keep, 2 * k + 1] for k in range(5))
    time_us = time_us[keep]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time_us, ramp, label="RAMP", linewidth=0.9)
    top.plot(time_us, sn, label="SN, block 1", linewidth=0.9)
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(f"conv at tt, one plane ({args.run})", fontsize=9)

    bottom.plot(time_us, out, label="OUT", linewidth=0.8)
    bottom.plot(time_us, wr, label="WR", linewidth=1.2, linestyle="--")
    bottom.plot(time_us, bitx, label="BITX", linewidth=0.8)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8, ncol=3)

    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
