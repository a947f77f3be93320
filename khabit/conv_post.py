"""Decode of the conv bench: Gray words from the sequencer's DOUT stream, and block power.

The deck dumps DOUT and DVALID with eprvcd and prints each block's mean power. Each DVALID
rise carries one bit, row by row within a plane and planes from the MSB down.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from khabit.gray import planes_to_code
from khabit.vcd import VcdError, read_changes

PLANES = 8


class DecodeError(ValueError):
    pass


def sample_bits(changes: dict[str, list[tuple[int, str]]]) -> list[int]:
    """DOUT as it stands after each rise of DVALID."""
    dout_changes = changes["dout"]
    bits = []
    previous = "x"
    for time, value in changes["dvalid"]:
        if value == "1" and previous == "0":
            level = "x"
            for change_time, change_value in dout_changes:
                if change_time > time:
                    break
                level = change_value
            if level not in "01":
                raise DecodeError(f"DOUT is {level!r} at the sample at {time} ps")
            bits.append(int(level))
        previous = value
    return bits


def decode_rows(bits: list[int], rows: int) -> list[int]:
    if len(bits) != rows * PLANES:
        raise DecodeError(f"expected {rows * PLANES} samples for {rows} rows, got {len(bits)}")
    return [planes_to_code(bits[row::rows]) for row in range(rows)]


def block_power(log_text: str, rows: int) -> float:
    """Worst mean power of the blocks, from the deck's p_blockN_uw lines."""
    powers = {}
    for match in re.finditer(r"^\s*p_block(\d+)_uw\s*=\s*(\S+)\s*$", log_text, re.MULTILINE):
        try:
            powers[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise DecodeError(f"cannot read block power {match.group(0).strip()!r}") from error
    missing = [row for row in range(rows) if row not in powers]
    if missing:
        raise DecodeError(f"no power for block {', '.join(map(str, missing))}")
    return max(powers[row] for row in range(rows))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", required=True, help="forced code of each row, row 0 first")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    forced = [int(code) for code in args.codes.split(",")]
    folder = Path(args.dir)
    try:
        changes = read_changes(folder / "conv.vcd", ["dout", "dvalid"])
        codes = decode_rows(sample_bits(changes), len(forced))
        power = block_power((folder / "run.log").read_text(), len(forced))
    except (OSError, VcdError, DecodeError) as error:
        print(f"conv decode failed: {error}", file=sys.stderr)
        return 1

    for code, result in zip(forced, codes):
        print(f"code{code} = {result}")
    print(f"p_block_uw = {power:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
