#!/usr/bin/env python3
"""Write the transfer-curve cases of the linearity and tester tests."""

from pathlib import Path

HERE = Path(__file__).parent


def curve(block, codes, start=-2.0, step=0.25):
    return [f"{block},{start + step * n:.4f},{code}" for n, code in enumerate(codes)]


def ideal_codes(bits=3, per_lsb=4):
    top = (1 << bits) - 1
    codes = []
    for n in range((top + 3) * per_lsb + 1):
        value = -2.0 + n / per_lsb
        codes.append(min(max(int(value // 1), 0), top))
    return codes


def main():
    header = "block,input_mv,code"
    good = ideal_codes()
    (HERE / "transfer_ideal3.csv").write_text("\n".join([header] + curve(0, good) + curve(1, good)) + "\n")

    garbled = [header] + curve(0, good)
    garbled[9] = "0,0.2500,three"
    (HERE / "transfer_garbled.csv").write_text("\n".join(garbled) + "\n")

    # stops at code 5 of 7
    short = [header] + curve(0, [code for code in good if code <= 5])
    (HERE / "transfer_short.csv").write_text("\n".join(short) + "\n")

    (HERE / "model_forced.log").write_text("code20 = 20\ncode85 = 84\ncode170 = 170\ncode235 = 236\n")
    (HERE / "model_forced_far.log").write_text("code20 = 20\ncode85 = 83\ncode170 = 170\ncode235 = 235\n")
    (HERE / "model_forced_short.log").write_text("code20 = 20\ncode85 = 85\ncode170 = 170\n")


if __name__ == "__main__":
    main()
