import pytest

from khabit.gray import binary_to_gray, boundaries, gray_to_binary, planes_to_code


def test_known_words():
    assert gray_to_binary(0b11000000) == 128
    assert gray_to_binary(0b01000000) == 127
    assert gray_to_binary(0b00011110) == 20
    assert gray_to_binary(0b10011110) == 235
    assert binary_to_gray(235) == 0b10011110


def test_round_trip_and_neighbours_differ_in_one_bit():
    for code in range(256):
        assert gray_to_binary(binary_to_gray(code)) == code
    for code in range(255):
        assert bin(binary_to_gray(code) ^ binary_to_gray(code + 1)).count("1") == 1


def test_planes_msb_first():
    assert planes_to_code([1, 1, 0, 0, 0, 0, 0, 0]) == 128
    assert planes_to_code([0, 0, 0, 0, 0, 0, 1, 1]) == 2


def test_plane_boundaries():
    assert boundaries(7) == [128]
    assert boundaries(6) == [64, 192]
    assert boundaries(0) == list(range(1, 256, 2))
    assert sum(len(boundaries(k)) for k in range(8)) == 255


def test_plane_bit_is_the_range_parity():
    # the bit of plane k below its i-th boundary is i mod 2, and the top range's bit is
    # 1 in plane 7 and 0 below it
    for k in range(8):
        edges = boundaries(k)
        for code in range(256):
            below = sum(1 for edge in edges if edge <= code)
            assert (binary_to_gray(code) >> k) & 1 == below % 2


@pytest.mark.parametrize("bad", [[1] * 7, [1] * 9, [0, 1, 2, 0, 0, 0, 0, 0]])
def test_bad_planes_fail(bad):
    with pytest.raises(ValueError):
        planes_to_code(bad)


def test_out_of_range_fails():
    with pytest.raises(ValueError):
        gray_to_binary(256)
    with pytest.raises(ValueError):
        binary_to_gray(-1)
