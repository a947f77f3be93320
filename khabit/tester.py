"""Production tester's view of a sweep: forced codes, INL, DNL, gain and offset spread, verdict.

A part passes when every forced code decodes within 1 LSB of its target, and every block of
the sweep has its INL within 1.5 LSB and no missing code.
"""

import argparse
import re
import sys

import numpy as np

from khabit.linearity import INL_LIMIT_LSB, CurveError, block_passes, linearity, read_curves

FORCED = [20, 85, 170, 235]
CODE_LIMIT = 1
VREFL_MV = 1200.0
LSB_MV = 1000.0 / 256


def forced_codes(text: str) -> dict[int, int]:
    found = {int(target): int(code) for target, code in re.findall(r"^code(\d+) = (-?\d+)\s*$", text, re.MULTILINE)}
    missing = [target for target in FORCED if target not in found]
    if missing:
        raise CurveError(f"no forced code for {', '.join(map(str, missing))}")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("curve", help="transfer curve, CSV with block,input_mv,code")
    parser.add_argument("log", help="model output with the forced codes")
    parser.add_argument("--blocks", type=int, default=64)
    args = parser.parse_args(argv)

    try:
        with open(args.log) as handle:
            codes = forced_codes(handle.read())
        curves = read_curves(args.curve)
        if len(curves) < args.blocks:
            raise CurveError(f"{args.curve} holds {len(curves)} blocks, fewer than {args.blocks}")
        blocks = sorted(curves)[:args.blocks]
        results = [linearity(*curves[block]) for block in blocks]
    except (OSError, CurveError) as error:
        print(f"tester: {error}", file=sys.stderr)
        print("FAIL")
        return 1

    gains = np.array([(result.lsb / LSB_MV - 1.0) * 100.0 for result in results])
    offsets = np.array([(result.transitions[0] - VREFL_MV - LSB_MV) / LSB_MV for result in results])
    failing = [block for block, result in zip(blocks, results) if not block_passes(result)]
    codes_ok = all(abs(codes[target] - target) <= CODE_LIMIT for target in FORCED)

    for target in FORCED:
        print(f"code{target} = {codes[target]}")
    print(f"blocks = {len(results)}")
    print(f"inl_lsb = {max(result.inl_max for result in results):.3f}")
    print(f"dnl_lsb = {max(result.dnl_max for result in results):.3f}")
    print(f"missing_codes = {sum(len(result.missing) for result in results)}")
    print(f"gain_error_mean_pct = {gains.mean():.3f}")
    print(f"gain_error_sigma_pct = {gains.std(ddof=1) if len(gains) > 1 else 0.0:.3f}")
    print(f"offset_mean_lsb = {offsets.mean():.3f}")
    print(f"offset_sigma_lsb = {offsets.std(ddof=1) if len(offsets) > 1 else 0.0:.3f}")
    if failing:
        print(f"blocks over {INL_LIMIT_LSB} LSB INL or with a missing code: {', '.join(map(str, failing))}")
    if not codes_ok:
        print(f"a forced code is more than {CODE_LIMIT} LSB off")
    verdict = "PASS" if codes_ok and not failing else "FAIL"
    print(verdict)
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
