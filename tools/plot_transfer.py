#!/usr/bin/env python3
"""Model transfer curve of one block with its INL and DNL, from the model bench's transfer.csv."""

import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from khabit.linearity import linearity, read_curves


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transfer", help="transfer.csv of the model bench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--block", type=int, default=0)
    parser.add_argument("--run", required=True, help="the run named in the caption")
    args = parser.parse_args()

    curves = read_curves(args.transfer)
    inputs, codes = curves[args.block]
    result = linearity(inputs, codes)
    levels = np.arange(1, len(result.inl) + 1)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=False,
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    top.step(inputs, codes, where="post", linewidth=0.8)
    top.set_xlabel("input (mV)")
    top.set_ylabel("code")
    top.set_title(f"Model, block {args.block}: transfer curve ({args.run})", fontsize=9)

    middle.plot(levels, result.inl, linewidth=0.8)
    middle.set_ylabel("INL (LSB)")
    middle.set_title(f"worst |INL| {result.inl_max:.3f} LSB", fontsize=8)

    bottom.plot(np.arange(1, len(result.dnl) + 1), result.dnl, linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_title(f"worst |DNL| {result.dnl_max:.3f} LSB", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
