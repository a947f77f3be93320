"""INL and DNL of a transfer curve by the ramp-histogram method, and the tester's pass rule.

The input is swept in equal steps across the whole range. The transition level T(k), where
code k begins, is the sweep's start plus one step for every sample below code k, so a missing
code gives two equal transitions. DNL(k) = (T(k+1) - T(k)) / LSB - 1 and INL(k) is T(k)
against the straight line through T(1) and T(top), in LSB of that line.
"""

import csv
from dataclasses import dataclass

import numpy as np

INL_LIMIT_LSB = 1.5


class CurveError(ValueError):
    pass


@dataclass
class Linearity:
    transitions: np.ndarray    # T(1) .. T(top), in the input's unit
    inl: np.ndarray            # at T(1) .. T(top), LSB
    dnl: np.ndarray            # codes 1 .. top - 1, LSB
    lsb: float                 # fitted LSB, in the input's unit
    missing: list[int]

    @property
    def inl_max(self) -> float:
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_max(self) -> float:
        return float(np.max(np.abs(self.dnl)))


def transitions(inputs, codes, bits: int = 8) -> np.ndarray:
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    top = (1 << bits) - 1
    if inputs.ndim != 1 or inputs.shape != codes.shape or len(inputs) < 3:
        raise CurveError("a transfer curve needs matching input and code columns of 3 or more samples")
    if not np.all(np.isfinite(inputs)):
        raise CurveError("the input column has a value that is not a number")
    if np.any((codes < 0) | (codes > top)):
        raise CurveError(f"a code lies outside 0 .. {top}")

    steps = np.diff(inputs)
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise CurveError("the input must rise in equal steps")
    if codes[0] != 0 or codes[-1] != top:
        raise CurveError(f"the sweep must start at code 0 and end at code {top}")

    below = np.array([np.count_nonzero(codes < k) for k in range(1, top + 1)])
    return inputs[0] - step / 2 + step * below


def linearity(inputs, codes, bits: int = 8) -> Linearity:
    levels = transitions(inputs, codes, bits)
    top = len(levels)
    lsb = (levels[-1] - levels[0]) / (top - 1)
    if lsb <= 0:
        raise CurveError("the first and last transitions coincide")
    line = levels[0] + lsb * np.arange(top)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    hits = np.bincount(np.asarray(codes), minlength=top + 1)
    missing = [int(code) for code in np.flatnonzero(hits == 0)]
    return Linearity(levels, inl, dnl, float(lsb), missing)


def read_curves(path) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    """Curves of a CSV file with the columns block, input_mv, code, by block."""
    rows: dict[int, tuple[list[float], list[int]]] = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != ["block", "input_mv", "code"]:
                raise CurveError(f"{path}: header is {header}, expected block,input_mv,code")
            for number, row in enumerate(reader, start=2):
                if len(row) != 3:
                    raise CurveError(f"{path}:{number}: expected 3 fields, got {len(row)}")
                try:
                    block, value, code = int(row[0]), float(row[1]), int(row[2])
                except ValueError as error:
                    raise CurveError(f"{path}:{number}: {error}") from error
                inputs, codes = rows.setdefault(block, ([], []))
                inputs.append(value)
                codes.append(code)
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if not rows:
        raise CurveError(f"{path}: no samples")
    return {block: (np.array(inputs), np.array(codes)) for block, (inputs, codes) in rows.items()}


def block_passes(result: Linearity, inl_limit: float = INL_LIMIT_LSB) -> bool:
    """A block passes with every |INL| within the limit and no missing code."""
    return result.inl_max <= inl_limit and not result.missing

