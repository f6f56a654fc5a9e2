# ----------------------------------------------------------------------------
# trim_pins.py    Trim code to pin levels
# ----------------------------------------------------------------------------
BITS = (3, 2, 1, 0)


def levels(code, high):
    """Pin levels of bits 3 to 0 that set a trim code, where code 0 is the
    latest turn-off and code 15 the earliest."""
    if code not in range(16):
        raise ValueError(f"trim code must be 0 to 15, got {code!r}")
    return [high if code >> bit & 1 else 0.0 for bit in BITS]
