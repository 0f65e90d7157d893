"""PRBS7 data and its source waveform."""


def prbs7(count, state=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, from a non-zero seven-bit state."""
    if not 0 < state < 128:
        raise ValueError("the PRBS7 state must be non-zero and seven bits wide")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl(bits, period, edge, high, start=0.0, low=0.0):
    """PWL points of NRZ bits with linear edges of the given 0-100% time, first bit from start."""
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        wanted = high if bit else low
        if wanted != level:
            moment = start + index * period
            points += [(moment, level), (moment + edge, wanted)]
            level = wanted
    return points


def pwl_text(points):
    return " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
