"""MASH 1-1-1 modulator of the fractional mode, in quarter periods, and the divfrac bench's code table."""

import argparse
import sys

import numpy as np

WIDTH = 20
MASK = (1 << WIDTH) - 1
LFSR_SEED = 0x4A5B
M0_RANGE = (11, 27)


def check_word(m0, k):
    if not M0_RANGE[0] <= m0 <= M0_RANGE[1]:
        raise ValueError(f"M0 = {m0} is outside {M0_RANGE[0]}..{M0_RANGE[1]}")
    if not 0 <= k <= MASK:
        raise ValueError(f"K = {k} is outside 0..2^{WIDTH} - 1")


def quarter_word(m0, k):
    """Integer and fractional part of 4 (M0 + K / 2^20) in quarter periods."""
    check_word(m0, k)
    word = (4 * m0 << WIDTH) + 4 * k
    return word >> WIDTH, word & MASK


def lfsr_bits(n, seed=LFSR_SEED):
    """Dither bit of each cycle: the LSB of x^15 + x^14 + 1, stepped once a cycle."""
    if not 0 < seed < 1 << 15:
        raise ValueError(f"LFSR seed {seed:#x} must be a nonzero 15-bit value")
    state = seed
    bits = np.empty(n, dtype=np.int64)
    for i in range(n):
        bits[i] = state & 1
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
    return bits


def carries(fraction, n, seed=LFSR_SEED, dither=True):
    """Carries c1, c2, c3 of the three accumulators, all starting at zero.

    Each stage adds the previous stage's new sum in the same cycle, and the dither bit
    enters the first stage's carry-in.
    """
    dither_bits = lfsr_bits(n, seed) if dither else np.zeros(n, dtype=np.int64)
    acc = [0, 0, 0]
    out = np.zeros((3, n), dtype=np.int64)
    for i in range(n):
        stage_in = fraction + int(dither_bits[i])
        for stage in range(3):
            total = acc[stage] + stage_in
            out[stage, i] = total >> WIDTH
            acc[stage] = total & MASK
            stage_in = acc[stage]
    return out


def cancel(c1, c2, c3):
    """y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, zero history before the first cycle."""
    return c1 + np.diff(c2, prepend=0) + np.diff(c3, n=2, prepend=[0, 0])


def codes(m0, k, n, seed=LFSR_SEED, dither=True):
    """D(n), the div period in quarter periods of the 3.2 GHz feedback clock."""
    integer, fraction = quarter_word(m0, k)
    c1, c2, c3 = carries(fraction, n, seed, dither)
    return integer + cancel(c1, c2, c3)


def split(d):
    """P, S and j of each code: D = 4 M + j, M = 2 P + S."""
    d = np.asarray(d, dtype=np.int64)
    m = d >> 2
    return m >> 1, m & 1, d & 3


def state_table(words, n, skip=0, seed=LFSR_SEED):
    """Lines of an XSPICE d_state file stepping through the codes of each word.

    Outputs are p0 p1 p2 p3 s0 j0 j1 and the word's index bit, one state per div period.
    Each word's codes are cycles skip to skip + n - 1 after a modulator reset. The last
    state holds.
    """
    lines = []
    sequence = np.concatenate([codes(m0, k, skip + n, seed)[skip:] for m0, k in words])
    index = np.repeat(np.arange(len(words)), n)
    for state, (code, word) in enumerate(zip(sequence, index)):
        p, s, j = (int(v) for v in split(code))
        bits = [p & 1, p >> 1 & 1, p >> 2 & 1, p >> 3 & 1, s, j & 1, j >> 1, word & 1]
        following = min(state + 1, len(sequence) - 1)
        lines.append(f"{state} " + " ".join(f"{b}s" for b in bits) + f" -> {following}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--word", nargs=2, type=int, action="append", metavar=("M0", "K"),
                        required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--skip", type=int, default=0)
    args = parser.parse_args(argv)
    words = [tuple(w) for w in args.word]
    header = "* python3 -m tsuqa.mash " + " ".join(
        [args.out] + [f"--word {m0} {k}" for m0, k in words] + [f"--periods {args.periods}", f"--skip {args.skip}"])
    with open(args.out, "w") as handle:
        handle.write("\n".join([header] + state_table(words, args.periods, args.skip)) + "\n")


if __name__ == "__main__":
    sys.exit(main())
