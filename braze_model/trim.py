from dataclasses import dataclass

BITS = 5
FULL = (1 << BITS) - 1


def signed(s, m):
    """The trim code as a number, -m when the sign bit is set."""
    return -m if s else m


@dataclass(frozen=True)
class Transfer:
    """Input-referred offset of the trim, from block runs at single bits, at both full scales and at h alone.

    Offsets are x - y in volts at the amplifier's input. Each magnitude bit adds its measured weight
    on the side that s picks, and the negative side is scaled by its own full-scale run.
    """
    zero: float
    bits: tuple  # offset change of m0 to m4 alone, s = 0
    half: float  # offset change of h alone, s = 0
    full_positive: float  # offset at +31
    full_negative: float  # offset at -31

    def __post_init__(self):
        if len(self.bits) != BITS:
            raise ValueError(f"the trim has {BITS} magnitude bits, not {len(self.bits)}")
        if self.full_positive == self.zero:
            raise ValueError("the trim's full scale does not move the offset")

    @property
    def step(self):
        """LSB from end to end, signed as a positive code moves the offset."""
        return (self.full_positive - self.full_negative) / (2 * FULL)

    @property
    def negative_scale(self):
        return (self.zero - self.full_negative) / (self.full_positive - self.zero)

    def dnl_msb(self):
        """Step from +15 to +16 in LSB, less one."""
        fifteen = sum(self.bits[:4])
        return (self.bits[4] - fifteen) / self.step - 1

    def half_lsb(self):
        return self.half / self.step

    def offset(self, s, m, h=0):
        if not 0 <= m <= FULL:
            raise ValueError(f"trim magnitude {m} is outside 0 to {FULL}")
        added = sum(weight for bit, weight in enumerate(self.bits) if m >> bit & 1) + (self.half if h else 0.0)
        return self.zero + (-self.negative_scale * added if s else added)


def search(residual):
    """The logic's trim search: residual(s, m, h) is the offset that the comparator reads, and it
    reads 1 when that offset is positive. The sign is decided at zero, then m4 to m0, then the
    half-LSB trial rounds m up. Returns (s, m)."""
    s = int(residual(0, 0, 0) > 0)
    m = 1 << (BITS - 1)
    for bit in range(BITS - 1, -1, -1):
        keep = int(residual(s, m, 0) > 0) == s
        if not keep:
            m &= ~(1 << bit)
        if bit:
            m |= 1 << (bit - 1)
    if int(residual(s, m, 1) > 0) == s and m != FULL:
        m += 1
    return s, m


def calibrate(transfer, raw):
    """Code found for an amplifier with input offset raw, and the residual offset at that code.

    The comparator reads the offset in the sense that a set sign bit lowers, which is how the
    logic's search is built."""
    sense = 1.0 if transfer.step > 0 else -1.0

    def residual(s, m, h):
        return sense * (raw + transfer.offset(s, m, h) - transfer.zero)

    s, m = search(residual)
    return signed(s, m), raw + transfer.offset(s, m) - transfer.zero
