"""Production trim: band and balance codes picked from tester-style reads."""


def band_code(read_frequency, target_hz, bits=5):
    """Band code whose frequency lies nearest the target; the frequency falls as the code rises.

    A successive-approximation search, one read per bit, then the two neighbours of its result.
    """
    code = 0
    reads = {}

    def frequency(value):
        if value not in reads:
            reads[value] = read_frequency(value)
        return reads[value]

    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency(trial) >= target_hz:
            code = trial
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour < (1 << bits):
            frequency(neighbour)
    best = min(reads, key=lambda value: abs(reads[value] - target_hz))
    return best, reads


def sign_magnitude(code, bits=7):
    """Pin levels (LSB first) of a signed balance code; the top bit is the sign."""
    limit = (1 << (bits - 1)) - 1
    if not -limit <= code <= limit:
        raise ValueError(f"balance code {code} outside +-{limit}")
    magnitude = abs(code)
    pins = [(magnitude >> bit) & 1 for bit in range(bits - 1)]
    return pins + [1 if code < 0 else 0]


def balance_code(read_data, bits=7):
    """Balance code at which the data pin flips with RF off, by a binary search of bits reads.

    read_data(code) returns the data level (0 or 1) with that code applied. A positive code raises U - L,
    so data goes from 0 to 1 as the code rises. Returns the lowest code read as 1 and the reads.
    """
    limit = (1 << (bits - 1)) - 1
    low, high = -limit - 1, limit
    reads = {}
    while high - low > 1 and len(reads) < bits:
        middle = (low + high + 1) // 2
        reads[middle] = read_data(middle)
        if reads[middle]:
            high = middle
        else:
            low = middle
    return high, reads
