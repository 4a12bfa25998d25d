"""Ideal z-domain response of the LDI leapfrog ladder from its capacitor counts.

Integrators 1 and 3 settle in phase 1 of period n, integrator 2 in the phase 2
that follows. Charge balance at the three summing nodes, with the unswitched
feed-through capacitors acting within phase 1:

    (Ck1 + Cd1) V1[n] = Ck1 V1[n-1] - Cin Vin[n] - C12 V2[n-1] - Cx13 (V3[n] - V3[n-1])
    Ck2 V2[n]         = Ck2 V2[n-1] + C21 V1[n] + C23 V3[n]
    (Ck3 + Cd3) V3[n] = Ck3 V3[n-1] - C32 V2[n-1] - Cx31 (V1[n] - V1[n-1])

The output is V3, held through phase 2 and sampled at its end.
"""

import numpy as np

CLOCK_HZ = 10e3


def node_responses(counts, frequencies, clock_hz=CLOCK_HZ):
    """Complex gains (V1, V2, V3) per unit input at each frequency, shape (n, 3)."""
    c = counts
    result = []
    for frequency in np.atleast_1d(frequencies):
        delay = np.exp(-2j * np.pi * frequency / clock_hz)
        matrix = np.array([
            [c["ck1"] + c["cd1"] - c["ck1"] * delay, c["c12"] * delay, c["cx13"] * (1 - delay)],
            [-c["c21"], c["ck2"] * (1 - delay), -c["c23"]],
            [c["cx31"] * (1 - delay), c["c32"] * delay, c["ck3"] + c["cd3"] - c["ck3"] * delay],
        ])
        drive = np.array([-c["cin"], 0, 0], dtype=complex)
        result.append(np.linalg.solve(matrix, drive))
    return np.array(result)


def gain_db(counts, frequencies, clock_hz=CLOCK_HZ):
    output = node_responses(counts, frequencies, clock_hz)[:, 2]
    return 20 * np.log10(np.abs(output))


def dc_gain(counts):
    c = counts
    return c["cin"] / (c["cd1"] * c["c23"] / c["c21"] + c["c12"] * c["cd3"] / c["c32"])


def trim_load_units(counts):
    """Charge per period at integrator 3's summing node over the DC output it gives, in units."""
    c = counts
    return c["cd3"] + c["c32"] * c["cd1"] * c["c23"] / (c["c21"] * c["c12"])


def figures(counts, clock_hz=CLOCK_HZ):
    """The ideal response's main figures: gains, ripple, notch and attenuations."""
    grid = np.arange(1.0, clock_hz / 2, 1.0)
    response = gain_db(counts, grid, clock_hz)
    passband = grid <= 900
    stopband = grid >= 2000
    gain_100, gain_1k, *stop = gain_db(counts, [100, 1000, 2500, 3500, 4500], clock_hz)
    return {
        "gain_100_db": gain_100,
        "gain_1k_db": gain_1k,
        "ripple_db": response[passband].max() - response[passband].min(),
        "notch_hz": grid[stopband][np.argmin(response[stopband])],
        "atten_2k5_db": gain_100 - stop[0],
        "atten_3k5_db": gain_100 - stop[1],
        "atten_4k5_db": gain_100 - stop[2],
    }
