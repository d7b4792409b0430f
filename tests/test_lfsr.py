import pytest

from laupix import lfsr


def test_sequence_is_maximal_and_starts_at_the_seed():
    assert len(lfsr.COUNT_OF) == 8191
    assert lfsr.decode(lfsr.SEED) == 0
    assert 0 not in lfsr.COUNT_OF


def test_known_states_of_the_logic():
    # states that the logic's own bench prints after 1 and 4 photons, and at full scale
    assert lfsr.state_after(1) == 0x1FFE
    assert lfsr.state_after(4) == 0x1FF4
    assert lfsr.state_after(lfsr.FULL_SCALE) == 0x0FFF
    assert lfsr.decode(0x1FF4) == 4
    assert lfsr.decode(0x0FFF) == 8190


def test_decode_refuses_the_all_zero_word_and_wide_words():
    with pytest.raises(ValueError):
        lfsr.decode(0)
    with pytest.raises(ValueError):
        lfsr.decode(0x2000)


def test_bits_are_read_first_bit_most_significant():
    bits = [1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0]
    assert lfsr.word_from_bits(bits) == 0x1FF4
    assert lfsr.word_from_bits(bits[::-1]) != 0x1FF4


@pytest.mark.parametrize("bits", [[1] * 12, [1] * 14, [1] * 12 + [2]])
def test_bits_refuse_a_wrong_length_or_level(bits):
    with pytest.raises(ValueError):
        lfsr.word_from_bits(bits)


def test_state_after_refuses_counts_past_full_scale():
    with pytest.raises(ValueError):
        lfsr.state_after(8191)
