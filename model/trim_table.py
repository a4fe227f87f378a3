"""Default integral-pump trim per N and band.

x must follow 1/(N * Ceff) so that wn and damping hold as N and the band change. Ceff grows
with the band by the switched bank, so the table scales the band-0 code by the capacitance ratio.
"""

# ring output node capacitance, fixed part and one unit of the switched bank (schematic estimate)
FIXED_FF = 30.0
UNIT_FF = 10.0

# code at N = 16 in band 0, from the loop design
CODE_N16_BAND0 = 12

CODES = 31


def capacitance_ff(band):
    if band not in range(8):
        raise ValueError(f"band {band} is not 0 to 7")
    return FIXED_FF + band * UNIT_FF


def trim_code(divide, band):
    """The 5-bit trim code for an even N from 8 to 16 and a band from 0 to 7."""
    if divide not in range(8, 17, 2):
        raise ValueError(f"N = {divide} is not even from 8 to 16")
    ideal = CODE_N16_BAND0 * (16 / divide) * capacitance_ff(0) / capacitance_ff(band)
    return max(1, min(CODES, round(ideal)))
