"""Default integral-pump trim per N and band.

x must follow 1/(N * Ceff) so that wn and damping hold as N and the band change. The table scales
the code chosen at N = 16 in band 1 by N and by each band's effective capacitance.
"""

# Ceff of each band against band 1, taken as the inverse of the ring's mid-window frequency in
# the tt preset runs of the loop bench (1342, 890, 653, 519, 427, 365, 317, 281 MHz)
CEFF_RELATIVE = (0.663, 1.0, 1.362, 1.716, 2.084, 2.440, 2.810, 3.168)

# code at N = 16 in band 1, where the loop runs at 800 MHz at tt: wn near fref/40 with C1 = 40 pF,
# scaled from the first closed-loop run (code 9 with 20 pF gave wn near fref/30)
CODE_N16_BAND1 = 10

CODES = 31


def trim_code(divide, band):
    """The 5-bit trim code for an even N from 8 to 16 and a band from 0 to 7."""
    if divide not in range(8, 17, 2):
        raise ValueError(f"N = {divide} is not even from 8 to 16")
    if band not in range(8):
        raise ValueError(f"band {band} is not 0 to 7")
    ideal = CODE_N16_BAND1 * (16 / divide) / CEFF_RELATIVE[band]
    return max(1, min(CODES, round(ideal)))
