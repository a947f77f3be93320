"""Gray code of the MCBS bit planes."""


def gray_to_binary(gray: int, bits: int = 8) -> int:
    if not 0 <= gray < (1 << bits):
        raise ValueError(f"Gray word {gray} does not fit in {bits} bits")
    binary = 0
    bit = 0
    for k in reversed(range(bits)):
        bit ^= (gray >> k) & 1
        binary |= bit << k
    return binary


def binary_to_gray(code: int, bits: int = 8) -> int:
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} does not fit in {bits} bits")
    return code ^ (code >> 1)


def planes_to_code(plane_bits: list[int]) -> int:
    """Code from the bits of the planes, MSB plane first, as the sequencer reads them out."""
    if len(plane_bits) != 8:
        raise ValueError(f"expected 8 plane bits, got {len(plane_bits)}")
    gray = 0
    for bit in plane_bits:
        if bit not in (0, 1):
            raise ValueError(f"plane bit {bit!r} is not 0 or 1")
        gray = (gray << 1) | bit
    return gray_to_binary(gray)


def boundaries(plane: int) -> list[int]:
    """Codes at which bit plane k changes: (2i + 1) 2^k."""
    if not 0 <= plane <= 7:
        raise ValueError(f"plane {plane} is not 0 to 7")
    return [(2 * i + 1) << plane for i in range(1 << (7 - plane))]
