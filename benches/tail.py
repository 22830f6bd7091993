# CALIBRATED CODES
# The tail code t[3:0] where the amplitude calibration leaves it (code 63, least swing), from the
# oscillator bench at each corner and crossing. That bench refuses a table that disagrees with its
# own calibration; decks that hold the tank at a fixed tail read it here.
CODE = {
    "tt": 5, "ss": 11, "ff": 2,
    "ss_cold": 7, "ff_hot": 5, "ff_wcs": 7, "ss_bcs": 4,
}


def code(corner):
    base = corner.split("_s")[0] if corner not in CODE else corner
    if base not in CODE:
        raise KeyError(f"no tail code for corner {corner!r}")
    return CODE[base]


def bits(corner):
    """t0..t3 as a list of 0 and 1, LSB first."""
    value = code(corner)
    return [value >> k & 1 for k in range(4)]


def sources(corner, supply="{vdd}", prefix="t"):
    """Static sources for the tail bits t0..t3 at the corner's code."""
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {supply if bit else 0}" for k, bit in enumerate(bits(corner)))
