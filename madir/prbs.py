"""PRBS7 (x^7 + x^6 + 1), as the logic's generator and checker use it."""


def prbs7(count, seed=0x7F, phase=0):
    """count bits, after skipping phase bits from the start of the sequence."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    if phase < 0:
        raise ValueError("PRBS7 phase must not be negative")
    bits = []
    for _ in range(phase + count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits[phase:]
