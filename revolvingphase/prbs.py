"""PRBS7 and preamble patterns."""

PERIOD = 127
SEED = 0x7F


def prbs7(length=PERIOD, seed=SEED):
    """Return length bits of PRBS7 (x^7 + x^6 + 1), so that b[n] = b[n-6] ^ b[n-7]."""
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed {seed!r} must be a nonzero 7-bit state")
    if length < 0:
        raise ValueError(f"negative length {length}")

    # Shift the register, oldest bit at the top
    state = seed
    bits = []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def preamble(length):
    """Return a 1010 clock pattern of length UI, starting with a one."""
    if length < 0:
        raise ValueError(f"negative preamble length {length}")
    return [1 - index % 2 for index in range(length)]
