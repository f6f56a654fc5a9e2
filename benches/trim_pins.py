# ----------------------------------------------------------------------------
# trim_pins.py    Trim code to pin levels
# ----------------------------------------------------------------------------
from numbers import Integral

BITS = (3, 2, 1, 0)

# Bit 3 is low-active in both cores, so a part with every pin low runs at
# mid code 8 rather than at the latest turn-off.
LOW_ACTIVE = 0b1000


def levels(code, high):
    """Pin levels of bits 3 to 0 that set a trim code, where code 0 is the
    latest turn-off and code 15 the earliest."""
    if isinstance(code, bool) or not isinstance(code, Integral) or code not in range(16):
        raise ValueError(f"trim code must be 0 to 15, got {code!r}")
    pins = code ^ LOW_ACTIVE
    return [high if pins >> bit & 1 else 0.0 for bit in BITS]


def code(levels, high):
    """Trim code set by pin levels of bits 3 to 0, each at 0 or at high."""
    if levels is None or len(levels) != len(BITS):
        raise ValueError(f"need {len(BITS)} pin levels, got {levels!r}")
    pins = 0
    for bit, level in zip(BITS, levels):
        if level == high:
            pins |= 1 << bit
        elif level != 0:
            raise ValueError(f"pin level {level!r} is neither 0 nor {high!r}")
    return pins ^ LOW_ACTIVE
