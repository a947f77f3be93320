"""Writes the conv decode cases (VCD files as ngspice's eprvcd lays them out) in this folder."""

from pathlib import Path

HERE = Path(__file__).parent
CLOCK_PS = 125000


def gray_bits(code: int) -> list[int]:
    gray = code ^ (code >> 1)
    return [(gray >> k) & 1 for k in reversed(range(8))]


def stream(codes: list[int]) -> list[int]:
    planes = [gray_bits(code) for code in codes]
    return [planes[row][plane] for plane in range(8) for row in range(len(codes))]


def vcd(bits: list, spoil_at_fall: bool = False, extra: str = "") -> str:
    lines = [
        "$comment written by tests/cases/make_conv_cases.py $end",
        "$timescale 1 ps $end",
        '$var wire 1 ! dout $end',
        '$var wire 1 " dvalid $end',
        '$var wire 1 # busy $end',
        "$enddefinitions $end",
        "$dumpvars",
        "0!",
        '0"',
        "1#",
        "$end",
    ]
    time = 1000000
    for bit in bits:
        lines += [f"#{time}", f"{bit}!", '1"']
        time += CLOCK_PS
        lines += [f"#{time}", '0"']
        if spoil_at_fall:
            lines.append(f"{1 - bit if bit in (0, 1) else 0}!")
        time += 7 * CLOCK_PS
    lines += [f"#{time}", "0#"]
    return "\n".join(lines) + "\n" + extra


def main() -> None:
    good = stream([20, 85, 170, 235])
    (HERE / "conv_forced.vcd").write_text(vcd(good))
    (HERE / "conv_edges.vcd").write_text(vcd(stream([127, 128, 0, 255]), spoil_at_fall=True))
    (HERE / "conv_short.vcd").write_text(vcd(good[:-1]))
    (HERE / "conv_unknown.vcd").write_text(vcd(good[:9] + ["x"] + good[10:]))
    (HERE / "conv_garbled.vcd").write_text(vcd(good, extra="#12x\n"))


if __name__ == "__main__":
    main()
