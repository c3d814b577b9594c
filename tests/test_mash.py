import numpy as np
import pytest

from tsuqa import mash

N = 1 << 16
WORDS = [(15, 3 << 18), (13, 3 << 18), (11, 1), (27, (1 << 20) - 1), (16, 1 << 10)]


def third_sum(error):
    return np.cumsum(np.cumsum(np.cumsum(error)))


@pytest.mark.parametrize("m0, k", WORDS)
def test_mean_is_the_word(m0, k):
    # The dither bit adds half an LSB on average, 0.5 / 2^20 = 4.8e-7 quarter.
    d = mash.codes(m0, k, N)
    assert d.mean() == pytest.approx(4 * (m0 + k / 2**20), abs=1e-3)


@pytest.mark.parametrize("m0, k", WORDS)
def test_output_range(m0, k):
    integer, _ = mash.quarter_word(m0, k)
    y = mash.codes(m0, k, N) - integer
    assert y.min() >= -3 and y.max() <= 4


def test_range_is_used():
    k = (3 << 18) + (1 << 10)
    integer, _ = mash.quarter_word(15, k)
    y = mash.codes(15, k, N) - integer
    assert set(range(-3, 4)) <= set(np.unique(y))


def test_whole_quarter_word_moves_only_by_dither():
    # 4 K / 2^20 = 3 leaves no fraction, so from reset only the dither moves the code,
    # and it first does at cycle 229.
    d = mash.codes(15, 3 << 18, 1000)
    assert np.all(d[:229] == 63)
    assert np.any(d[229:] != 63)
    assert np.all(mash.codes(15, 3 << 18, 1000, dither=False) == 63)


@pytest.mark.parametrize("m0, k", WORDS)
def test_error_is_third_order(m0, k):
    # Without dither the error is -(1 - z^-1)^3 e3, so its third sum is -e3 in (-1, 0].
    d = mash.codes(m0, k, N, dither=False)
    error = d - 4 * (m0 + k / 2**20)
    assert np.all(np.abs(third_sum(error)) <= 1)


def test_missing_cancellation_term_fails():
    _, fraction = mash.quarter_word(15, (3 << 18) + (1 << 10))
    c1, c2, c3 = mash.carries(fraction, N, dither=False)
    wrong = c1 + np.diff(c2, prepend=0) + np.diff(c3, prepend=0)
    error = wrong - fraction / 2**20
    assert np.abs(third_sum(error)).max() > 100


def test_dither_breaks_the_idle_pattern():
    plain = mash.codes(16, 1 << 18, 4096, dither=False)
    dithered = mash.codes(16, 1 << 18, 4096)
    assert len(set(np.unique(plain))) == 1
    assert len(set(np.unique(dithered))) > 3


def test_lfsr_period_and_balance():
    bits = mash.lfsr_bits(2 * 32767)
    assert bits.sum() == 2 * 16384
    assert np.array_equal(bits[:32767], bits[32767:])
    assert not np.array_equal(bits[:100], bits[1:101])


def test_lfsr_first_bits():
    # seed 100 1010 0101 1011: its LSB, then bit 14 xor bit 13 of each step
    assert list(mash.lfsr_bits(4)) == [1, 1, 0, 1]


def test_split():
    p, s, j = mash.split([63, 52, 41])
    assert list(p) == [7, 6, 5]
    assert list(s) == [1, 1, 0]
    assert list(j) == [3, 0, 1]
    d = mash.codes(13, 3 << 18, 1000)
    p, s, j = mash.split(d)
    assert np.array_equal(4 * (2 * p + s) + j, d)


def test_quarter_word():
    assert mash.quarter_word(15, 3 << 18) == (63, 0)
    assert mash.quarter_word(15, 1 << 18) == (61, 0)
    assert mash.quarter_word(13, 1) == (52, 4)


@pytest.mark.parametrize("m0, k", [(10, 0), (28, 0), (15, -1), (15, 1 << 20)])
def test_bad_word_raises(m0, k):
    with pytest.raises(ValueError):
        mash.codes(m0, k, 10)


def test_state_table(tmp_path):
    out = tmp_path / "codes.txt"
    mash.main([str(out), "--word", "15", str(3 << 18), "--word", "13", str(3 << 18),
               "--periods", "8", "--skip", "229"])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* python3 -m tsuqa.mash")
    table = lines[1:]
    assert len(table) == 16
    assert table[-1].endswith("-> 15")
    codes = np.concatenate([mash.codes(15, 3 << 18, 237)[229:],
                            mash.codes(13, 3 << 18, 237)[229:]])
    assert len(set(codes)) > 2
    for number, (row, code) in enumerate(zip(table, codes)):
        fields = row.split()
        bits = [int(f[0]) for f in fields[1:9]]
        assert bits[7] == (number >= 8)
        p = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
        assert 4 * (2 * p + bits[4]) + bits[5] + 2 * bits[6] == code
