"""Z-domain model of the ladder with finite OTA gain, offset, capacitor mismatch and sampled noise.

Each phase ends with charge balance on the three islands that hold a summing
node. An island is the summing node with its integrating and feed-through
capacitors, plus the top plates of its switched capacitors in its own transfer
phase. With the OTA's input error e (offset and noise) and finite gain A, a
summing node sits at s = e - v/A. Voltages are taken from agnd.

Phase 1, integrators 1 and 3 transfer and integrator 2 holds:

    S1 s1 - (Ck1 + Cd1) v1 - C12 v2 - Cx13 v3 = Q1 + Cin vin + q1
    Ck2 s2 - Ck2 v2                           = Q2
    S3 s3 - Cx31 v1 - C32 v2 - (Ck3 + Cd3) v3 = Q3 + q3

Phase 2, integrator 2 transfers the charge that C21 and C23 sampled at the end
of phase 1, and integrators 1 and 3 hold:

    (Ck1 + Cx13) s1 - Ck1 v1 - Cx13 v3 = Q1
    S2 s2 - Ck2 v2                     = Q2 - C21 v1' - C23 v3' + q2
    (Ck3 + Cx31) s3 - Cx31 v1 - Ck3 v3 = Q3

S1, S2 and S3 are the islands' capacitances in their transfer phase, Q the
charge left on each summing node when its switched capacitors leave, and q the
kT/C charge of the switched capacitors. The output is v3 at the end of phase 2.
The OTAs settle completely in each 49 us phase.

Each island also holds a stray capacitance P to ground in each phase (the
wiring, the switches' junctions and the OTA's input), which adds to its
capacitance wherever s appears. It leaves the signal alone, but it raises the
gain from each OTA's error to the output.
"""

from dataclasses import dataclass

import numpy as np

from . import spectrum, zdomain

BOLTZMANN = 1.380649e-23
CLOCK_HZ = zdomain.CLOCK_HZ

# cap_carea_mm of the kit's mismatch library scales every instance by 1 + 0.01 N(0,1)/sqrt(area in um2)
CMIM_MISMATCH = 0.01

INPUTS = ("vin", "e1_p1", "e2_p1", "e3_p1", "e1_p2", "e2_p2", "e3_p2", "q1", "q2", "q3")
SWITCHED = {1: ("cin", "c12", "cd1"), 2: ("c21", "c23"), 3: ("c32", "cd3")}
TRANSFER_PHASE = {1: 1, 2: 2, 3: 1}

# Each island's capacitors and the feedback capacitors of its OTA, by integrator and phase
ISLANDS = {
    (1, 1): (("ck1", "cx13", "cin", "c12", "cd1"), ("ck1", "cd1")),
    (1, 2): (("ck1", "cx13"), ("ck1",)),
    (2, 1): (("ck2",), ("ck2",)),
    (2, 2): (("ck2", "c21", "c23"), ("ck2",)),
    (3, 1): (("ck3", "cx31", "c32", "cd3"), ("ck3", "cd3")),
    (3, 2): (("ck3", "cx31"), ("ck3",)),
}

# LONG RECORD
RECORD = spectrum.SEGMENT + 49 * spectrum.OVERLAP  # 50 Welch segments
NOISE_BAND_HZ = (1.0, CLOCK_HZ / 2)
NOISE_SEED = 11
MISMATCH_SEED = 1
CLOSED_LOOP_EDGE = 0.9  # the white floor is sought where the closed loop is still this flat

# Below 10 Hz the fixture's summing node, closed at DC by an inductor alone, integrates
# junction leakage noise at 85 C, so the OTA's flicker noise is fitted above it.
FLICKER_FIT_HZ = (10.0, 1e3)
DRAWS = 200
PASSBAND_HZ = 900

# The islands read 0.4 to 0.6 pF of stray. A reading above 1 pF is a fixture or a
# switch phase gone wrong, not wiring.
STRAY_LIMIT = 1e-12


class ModelError(ValueError):
    pass


@dataclass
class Ladder:
    capacitors: dict  # farads, by the array's capacitor names
    gains: tuple = (np.inf, np.inf, np.inf)  # each OTA's DC gain
    strays: dict = None  # {(integrator, phase): farads from its summing node to ground}

    def stray(self, number, phase):
        return 0.0 if self.strays is None else self.strays[number, phase]

    def island(self, number, phase):
        """Capacitance of integrator number's island in a phase, its stray included."""
        return sum(self.capacitors[name] for name in ISLANDS[number, phase][0]) + self.stray(number, phase)

    def _phase1(self, charges, inputs):
        c = self.capacitors
        a1, a2, a3 = (1 / gain for gain in self.gains)
        s1, h2, s3 = (self.island(number, 1) for number in (1, 2, 3))
        e1, e2, e3 = inputs["e1_p1"], inputs["e2_p1"], inputs["e3_p1"]
        matrix = np.array([
            [-(c["ck1"] + c["cd1"]) - s1 * a1, -c["c12"], -c["cx13"]],
            [0.0, -c["ck2"] - h2 * a2, 0.0],
            [-c["cx31"], -c["c32"], -(c["ck3"] + c["cd3"]) - s3 * a3],
        ])
        right = np.array([
            charges[0] + c["cin"] * inputs["vin"] + inputs["q1"] - s1 * e1,
            charges[1] - h2 * e2,
            charges[2] + inputs["q3"] - s3 * e3,
        ])
        v1, v2, v3 = np.linalg.solve(matrix, right)
        sum1, sum3 = e1 - v1 * a1, e3 - v3 * a3

        # The switched capacitors of integrators 1 and 3 leave with their charge
        held = np.array([
            self.island(1, 2) * sum1 - c["ck1"] * v1 - c["cx13"] * v3,
            charges[1],
            self.island(3, 2) * sum3 - c["cx31"] * v1 - c["ck3"] * v3,
        ])
        sampled = -c["c21"] * v1 - c["c23"] * v3
        return held, sampled

    def _phase2(self, charges, sampled, inputs):
        c = self.capacitors
        a1, a2, a3 = (1 / gain for gain in self.gains)
        h1, s2, h3 = (self.island(number, 2) for number in (1, 2, 3))
        e1, e2, e3 = inputs["e1_p2"], inputs["e2_p2"], inputs["e3_p2"]
        matrix = np.array([
            [-c["ck1"] - h1 * a1, 0.0, -c["cx13"]],
            [0.0, -c["ck2"] - s2 * a2, 0.0],
            [-c["cx31"], 0.0, -c["ck3"] - h3 * a3],
        ])
        right = np.array([
            charges[0] - h1 * e1,
            charges[1] + sampled + inputs["q2"] - s2 * e2,
            charges[2] - h3 * e3,
        ])
        v1, v2, v3 = np.linalg.solve(matrix, right)
        sum2 = e2 - v2 * a2
        held = np.array([charges[0], self.island(2, 1) * sum2 - c["ck2"] * v2, charges[2]])
        return held, v3

    def step(self, charges, inputs):
        """One clock period: (charges after phase 2, output sampled at the end of phase 2)."""
        held, sampled = self._phase1(charges, inputs)
        return self._phase2(held, sampled, inputs)

    def state_space(self):
        """(A, B, C, D) of x[n] = A x[n-1] + B u[n], y[n] = C x[n-1] + D u[n], u ordered as INPUTS."""
        zero = dict.fromkeys(INPUTS, 0.0)
        columns_a, columns_c = [], []
        for index in range(3):
            charges = np.zeros(3)
            charges[index] = 1.0
            held, output = self.step(charges, zero)
            columns_a.append(held)
            columns_c.append(output)
        columns_b, columns_d = [], []
        for name in INPUTS:
            held, output = self.step(np.zeros(3), dict(zero, **{name: 1.0}))
            columns_b.append(held)
            columns_d.append(output)
        return (np.array(columns_a).T, np.array(columns_b).T,
                np.array(columns_c)[None, :], np.array(columns_d)[None, :])

    def transfer(self, frequencies, clock_hz=CLOCK_HZ):
        """Complex transfer from each input to the output samples, shape (frequencies, inputs)."""
        a, b, c, d = self.state_space()
        result = []
        for frequency in np.atleast_1d(frequencies):
            z = np.exp(2j * np.pi * frequency / clock_hz)
            result.append((c @ np.linalg.solve(z * np.eye(3) - a, b) + d)[0])
        return np.array(result)

    def gain_db(self, frequencies, clock_hz=CLOCK_HZ):
        return 20 * np.log10(np.abs(self.transfer(frequencies, clock_hz)[:, INPUTS.index("vin")]))

    def simulate(self, inputs):
        """Output samples for input sequences {name: array}, from zero charge."""
        a, b, c, d = self.state_space()
        length = len(next(iter(inputs.values())))
        drive = np.zeros((len(INPUTS), length))
        for name, values in inputs.items():
            drive[INPUTS.index(name)] = values
        charges = np.zeros(3)
        output = np.empty(length)
        for n in range(length):
            output[n] = (c @ charges + d @ drive[:, n])[0]
            charges = a @ charges + b @ drive[:, n]
        return output


# CAPACITORS
def capacitances(counts, unit_farads, draw=None, unit_area_um2=None):
    """Farads of each capacitor, nominal or as the sum of its units' mismatch draws."""
    if draw is None:
        return {name: count * unit_farads for name, count in counts.items()}
    sigma = CMIM_MISMATCH / np.sqrt(unit_area_um2)
    return {name: unit_farads * float(np.sum(1 + sigma * draw.standard_normal(count)))
            for name, count in counts.items()}


def island_strays(capacitors, plateaus, allowance=None, bounded=True):
    """{(integrator, phase): stray farads} from each OTA's closed-loop gain in its island.

    With the OTA's input driven and its output fed back through the feedback
    capacitors F, the flat closed-loop gain is (sum of the island + P)/F. Each
    stray must lie from 0 to STRAY_LIMIT, plus the island's allowance for what a
    bench adds on purpose. Unbounded, the strays are returned as read, for a
    bench that reports their excess as a figure.
    """
    strays = {}
    for key, (island, feedback) in ISLANDS.items():
        total = sum(capacitors[name] for name in island)
        stray = plateaus[key] * sum(capacitors[name] for name in feedback) - total
        if bounded and stray_excess({key: stray}, allowance) > 0.0:
            limit = stray_limit(key, allowance)
            raise ModelError(f"integrator {key[0]} in phase {key[1]}: closed-loop gain {plateaus[key]:.5g} "
                             f"gives a stray of {stray * 1e15:.0f} fF, outside 0 to {limit * 1e15:.0f} fF")
        strays[key] = stray
    return strays


def stray_limit(key, allowance=None):
    return STRAY_LIMIT + (0.0 if allowance is None else allowance[key])


def stray_excess(strays, allowance=None):
    """Farads by which the worst stray lies outside 0 to STRAY_LIMIT plus its allowance, or 0."""
    excess = 0.0
    for key, stray in strays.items():
        excess = max(excess, -stray, stray - stray_limit(key, allowance))
    return excess


def ripple_db(gains_db):
    return float(np.max(gains_db) - np.min(gains_db))


def worst(values):
    """(index, value) of the largest value."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst from")
    index = int(np.argmax(values))
    return index, values[index]


def mismatch_ripples(counts, unit_farads, unit_area_um2, gains, strays=None, draws=DRAWS, seed=MISMATCH_SEED):
    grid = np.arange(0.0, PASSBAND_HZ + 1, 5.0)
    ripples = []
    for number in range(draws):
        draw = np.random.default_rng([seed, number])
        ladder = Ladder(capacitances(counts, unit_farads, draw, unit_area_um2), gains, strays)
        ripples.append(ripple_db(ladder.gain_db(grid)))
    return ripples


# NOISE SOURCES
@dataclass
class OtaNoise:
    """One OTA's input-referred noise density and its closed-loop transfer in each phase."""
    frequencies: np.ndarray  # Hz, log-spaced
    density: np.ndarray  # V/sqrt(Hz), at the non-inverting input
    closed_loop: dict  # {phase: |vout/vin| at each frequency}
    reference_hz: float = 1e3  # where the closed loop is flat

    def floor(self):
        """(white density in V^2/Hz, the frequency where it is least inside the closed-loop bandwidth)."""
        edges = []
        for loop in self.closed_loop.values():
            reference = np.interp(self.reference_hz, self.frequencies, loop)
            beyond = np.flatnonzero((self.frequencies > self.reference_hz) & (loop < CLOSED_LOOP_EDGE * reference))
            if len(beyond) == 0:
                raise ModelError("the closed loop never falls off inside the noise sweep")
            edges.append(beyond[0])
        index = int(np.argmin(self.density[:min(edges)]))
        return self.density[index] ** 2, self.frequencies[index]

    def folded_variance(self, phase):
        """Variance of the sampled input error in one phase: the white density over the whole closed-loop bandwidth.

        Below the frequency of least density the excess over the floor is flicker noise,
        which is slow against a phase and is modelled by flicker_density instead.
        """
        white, corner = self.floor()
        power = self.density ** 2
        power = np.where(self.frequencies < corner, white, power)
        gain = self.closed_loop[phase] / np.interp(self.reference_hz, self.frequencies, self.closed_loop[phase])
        return float(np.trapezoid(power * gain ** 2, self.frequencies))

    def flicker_coefficient(self):
        """K of the flicker density K/f in V^2, fitted over FLICKER_FIT_HZ."""
        white, _ = self.floor()
        low, high = FLICKER_FIT_HZ
        inside = (self.frequencies >= low) & (self.frequencies <= high)
        if np.count_nonzero(inside) < 3:
            raise ModelError(f"the noise sweep holds too few points from {low} to {high} Hz")
        return float(np.mean(self.frequencies[inside] * (self.density[inside] ** 2 - white)))

    def flicker_density(self, frequencies, clock_hz=CLOCK_HZ):
        """Flicker density K/f folded into the output band, V^2/Hz at each output frequency."""
        coefficient = self.flicker_coefficient()
        _, corner = self.floor()
        frequencies = np.asarray(frequencies, dtype=float)
        result = np.zeros_like(frequencies)
        for alias in range(int(corner / clock_hz) + 2):
            for image in (alias * clock_hz - frequencies, alias * clock_hz + frequencies):
                inside = (image > 0) & (image < corner)
                result[inside] += coefficient / image[inside]
        return result


def single_pole_variance(gm, cc, beta, excess=1.0, temperature=300.0):
    """Sampled output variance of a single-pole OTA in feedback, by folded_variance over its closed loop."""
    frequencies = np.logspace(-1, 10, 2201)
    density = np.full_like(frequencies, np.sqrt(4 * BOLTZMANN * temperature * excess / gm))
    loop = beta * gm / (2j * np.pi * frequencies * cc)
    closed = np.abs(loop / (1 + loop)) / beta
    noise = OtaNoise(frequencies, density, {1: closed})
    return noise.folded_variance(1) / beta ** 2


@dataclass
class NoiseSources:
    """Every sampled noise source of the ladder: OTA input errors in both phases and kT/C charge."""
    white: dict  # {input name: variance a sample}
    flicker: list  # [(OTA number, callable density in V^2/Hz at output frequencies)]

    @classmethod
    def of(cls, ladder, otas, temperature):
        white = {}
        for number, ota in enumerate(otas, start=1):
            for phase in (1, 2):
                white[f"e{number}_p{phase}"] = ota.folded_variance(phase)

        # kT/C of the switched capacitors in their sampling and transfer phases, with
        # the stray that their top plates carry into the island
        for number, names in SWITCHED.items():
            total = sum(ladder.capacitors[name] for name in names)
            transfer = TRANSFER_PHASE[number]
            total += max(ladder.stray(number, transfer) - ladder.stray(number, 3 - transfer), 0.0)
            white[f"q{number}"] = 2 * BOLTZMANN * temperature * total
        flicker = [(number, ota.flicker_density) for number, ota in enumerate(otas, start=1)]
        return cls(white, flicker)

    def output_density(self, ladder, frequencies, clock_hz=CLOCK_HZ):
        """{source: one-sided output density in V^2/Hz} from each source's transfer."""
        transfer = ladder.transfer(frequencies, clock_hz)
        column = {name: transfer[:, index] for index, name in enumerate(INPUTS)}
        densities = {}
        for name, variance in self.white.items():
            densities[name] = 2 * variance / clock_hz * np.abs(column[name]) ** 2
        for number, density in self.flicker:
            # flicker moves both phases' errors of one OTA together
            both = column[f"e{number}_p1"] + column[f"e{number}_p2"]
            densities[f"flicker{number}"] = density(frequencies, clock_hz) * np.abs(both) ** 2
        return densities

    def record(self, length, seed=NOISE_SEED, clock_hz=CLOCK_HZ):
        """Seeded input sequences {input name: array} of every source."""
        generator = np.random.default_rng(seed)
        inputs = {name: np.sqrt(variance) * generator.standard_normal(length)
                  for name, variance in self.white.items()}
        frequencies = np.fft.rfftfreq(length, 1 / clock_hz)
        for number, density in self.flicker:
            shape = np.zeros_like(frequencies)
            shape[1:] = np.sqrt(density(frequencies[1:], clock_hz) * clock_hz / 2)
            flicker = np.fft.irfft(np.fft.rfft(generator.standard_normal(length)) * shape, length)
            for phase in (1, 2):
                inputs[f"e{number}_p{phase}"] = inputs[f"e{number}_p{phase}"] + flicker
        return inputs


def noise_estimates(ladder, sources, length=RECORD, seed=NOISE_SEED, clock_hz=CLOCK_HZ):
    """(Welch estimate, analytic total, Welch frequencies and density, analytic density), rms volts to 5 kHz."""
    output = ladder.simulate(sources.record(length, seed, clock_hz))
    frequencies, density = spectrum.welch_density(output, clock_hz)
    analytic = sum(sources.output_density(ladder, frequencies, clock_hz).values())
    low, high = NOISE_BAND_HZ
    welch_total = np.sqrt(spectrum.band_power(frequencies, density, low, high))
    analytic_total = np.sqrt(spectrum.band_power(frequencies, analytic, low, high))
    return welch_total, analytic_total, frequencies, density, analytic
