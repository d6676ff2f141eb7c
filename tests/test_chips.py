"""Known answers for the PN, Walsh and code chips."""

import pytest

from signshare import chips

# seed 0xACE1 read LSB first, so the first 16 PN chips are the seed's own bits
SEED_BITS = [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1]


def test_first_pn_chips_are_seed_bits():
    assert chips.pn_chips(16) == SEED_BITS


def test_lfsr_steps_by_hand():
    # feedback is bit0 ^ bit2 ^ bit3 ^ bit5, shifted in at bit 15
    assert chips.lfsr_step(0xACE1) == 0x5670
    assert chips.lfsr_step(0x5670) == 0xAB38
    assert chips.pn_chips(18)[16:] == [0, 1]


def test_lfsr_is_maximal():
    state = chips.lfsr_step(chips.SEED)
    steps = 1
    while state != chips.SEED and steps < 70000:
        state = chips.lfsr_step(state)
        steps += 1
    assert steps == 65535


def test_walsh_rows():
    assert chips.walsh_row(0) == [0] * 64
    assert chips.walsh_row(1)[:6] == [0, 1, 0, 1, 0, 1]
    assert chips.walsh_row(5)[:8] == [0, 1, 0, 1, 1, 0, 1, 0]
    assert chips.walsh_row(32) == [0] * 32 + [1] * 32
    assert chips.walsh_chip(63, 63) == 0
    assert chips.walsh_chip(63, 62) == 1


def test_code_is_pn_xor_walsh_and_pn_runs_on():
    words = chips.code_bits(0, 2)
    assert words[0] + words[1] == chips.pn_chips(128)
    row_one = chips.code_bits(1, 1)[0]
    assert row_one[:4] == [1, 1, 0, 1]


def test_code_signs_are_orthogonal():
    for symbol in range(3):
        matched = chips.code_signs(17, 3)[symbol]
        for other in (0, 16, 18, 63):
            cross = sum(a * b for a, b in zip(matched, chips.code_signs(other, 3)[symbol]))
            assert cross == 0
        assert sum(a * a for a in matched) == 64


def test_row_per_symbol():
    mixed = chips.code_bits([5, 42], 2)
    assert mixed[0] == chips.code_bits(5, 2)[0]
    assert mixed[1] == chips.code_bits(42, 2)[1]


def test_word_value_puts_chip_n_at_bit_n():
    assert chips.word_value([1, 0, 0, 1]) == 0b1001
    assert chips.word_value([0, 1]) == 2


def test_correlation_and_decisions():
    signs = chips.code_signs(9, 2)
    matched = [0.05 * s for s in signs[0]] + [-0.02 * s for s in signs[1]]
    assert chips.correlate(matched, 9) == pytest.approx([0.05, -0.02])
    assert chips.correlate(matched, 10) == pytest.approx([0.0, 0.0], abs=1e-15)
    assert chips.decisions(matched, 9) == [1, 0]


@pytest.mark.parametrize("row", [64, -1, True, "5", 2.0])
def test_bad_row_fails(row):
    with pytest.raises(ValueError, match="Walsh row"):
        chips.code_bits(row, 1)


def test_bad_lengths_fail():
    with pytest.raises(ValueError, match="symbol count"):
        chips.code_bits(3, 0)
    with pytest.raises(ValueError, match="2 rows given for 3 symbols"):
        chips.code_bits([1, 2], 3)
    with pytest.raises(ValueError, match="not a whole number of symbols"):
        chips.correlate([0.0] * 100, 3)
    with pytest.raises(ValueError, match="not a whole number of symbols"):
        chips.correlate([], 3)
