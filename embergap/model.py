"""Error and noise model of the Embergap core, from block benches at one corner."""

import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


class ModelError(ValueError):
    """Block data that the model cannot use."""


@dataclass
class Cluster:
    """VBE of one npn13G2 cluster against its own current, at one temperature."""

    currents: list
    vbe: list

    def __post_init__(self):
        pairs = sorted(zip(self.currents, self.vbe))
        if len(pairs) < 2 or pairs[0][0] <= 0:
            raise ModelError("a cluster needs two or more positive currents")
        self.currents = [current for current, _ in pairs]
        self.vbe = [vbe for _, vbe in pairs]

    def at(self, current):
        """VBE at a current, interpolated in ln(I) between the nearest two points."""
        if current <= 0:
            raise ModelError(f"cluster current {current:g} A is not positive")
        logs = [math.log(value) for value in self.currents]
        wanted = math.log(current)
        upper = 1
        while upper < len(logs) - 1 and logs[upper] < wanted:
            upper += 1
        slope = (self.vbe[upper] - self.vbe[upper - 1]) / (logs[upper] - logs[upper - 1])
        return self.vbe[upper - 1] + slope * (wanted - logs[upper - 1])

    def emission_voltage(self, current):
        """dVBE / d ln(I), which is NF VT, at a current."""
        step = 0.01
        return (self.at(current * (1 + step)) - self.at(current * (1 - step))) / (
            math.log(1 + step) - math.log(1 - step))


@dataclass
class Blocks:
    """The core's parts at one temperature, as the block benches measured them."""

    temp: float
    q1: Cluster
    q2: Cluster
    r1: float
    r3a: float
    r3b: float
    r4: float
    mirror_x2: float = 1.0
    mirror_vref: float = 1.0
    input_error: float = 0.0
    sense_current: float = 0.0


def bisect(function, low, high, tolerance=1e-13, steps=200):
    """Root of an increasing or decreasing function between low and high."""
    f_low = function(low)
    f_high = function(high)
    if f_low * f_high > 0:
        raise ModelError(f"no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


@dataclass
class Solution:
    vref: float
    branch: float
    q1_current: float
    r1_current: float
    x1: float
    x2: float
    blocks: Blocks = field(repr=False)

    @property
    def delta_vbe(self):
        return self.blocks.q1.at(self.q1_current) - self.blocks.q2.at(self.r1_current)


def solve(blocks):
    """Branch current and VREF of the core with X2 held input_error above X1.

    Branch I (M1) feeds Q1, R3A and the start-up's sense at X1 = VBE1(IQ1). Branch m2 I (M2) feeds R3B and
    R1 + Q2 at X2 = X1 + e = VBE2(IR1) + IR1 R1. VREF = m3 I R4.
    """

    def q1_current(branch):
        # IQ1 = I - VBE1(IQ1) / R3A - the start-up's sense current
        return bisect(lambda iq: iq + blocks.q1.at(iq) / blocks.r3a + blocks.sense_current - branch, 1e-12, branch)

    def r1_current(x2):
        # X2 = VBE2(IR1) + IR1 R1
        return bisect(lambda ir: blocks.q2.at(ir) + ir * blocks.r1 - x2, 1e-12, x2 / blocks.r1)

    def x2_balance(branch):
        iq1 = q1_current(branch)
        x2 = blocks.q1.at(iq1) + blocks.input_error
        return blocks.mirror_x2 * branch - r1_current(x2) - x2 / blocks.r3b

    # the branch current stays within the currents that the cluster sweep forced
    low = blocks.q1.currents[0] + blocks.q1.vbe[0] / blocks.r3a
    high = blocks.q1.currents[-1] + blocks.q1.vbe[-1] / blocks.r3a
    branch = bisect(x2_balance, low, high)
    iq1 = q1_current(branch)
    x1 = blocks.q1.at(iq1)
    x2 = x1 + blocks.input_error
    return Solution(
        vref=blocks.mirror_vref * branch * blocks.r4,
        branch=branch,
        q1_current=iq1,
        r1_current=r1_current(x2),
        x1=x1,
        x2=x2,
        blocks=blocks,
    )


def input_error_gain(solution):
    """VREF per volt at the amplifier input, R4 / (R_X2 - R_X1), with re = NF VT / I."""
    blocks = solution.blocks
    re1 = blocks.q1.emission_voltage(solution.q1_current) / solution.q1_current
    re2 = blocks.q2.emission_voltage(solution.r1_current) / solution.r1_current
    r_x1 = parallel(re1, blocks.r3a)
    r_x2 = parallel(blocks.r1 + re2, blocks.r3b)
    return blocks.mirror_vref * blocks.r4 / (r_x2 - r_x1)


def parallel(first, second):
    return first * second / (first + second)


def blocks_at(blocks, temp):
    """Blocks between two swept temperatures, each part interpolated linearly."""
    for low, high in zip(blocks, blocks[1:]):
        if low.temp <= temp <= high.temp:
            share = (temp - low.temp) / (high.temp - low.temp)

            def mix(a, b):
                return a + share * (b - a)

            def cluster(a, b):
                return Cluster([mix(x, y) for x, y in zip(a.currents, b.currents)],
                               [mix(x, y) for x, y in zip(a.vbe, b.vbe)])

            return Blocks(temp, cluster(low.q1, high.q1), cluster(low.q2, high.q2),
                          mix(low.r1, high.r1), mix(low.r3a, high.r3a), mix(low.r3b, high.r3b),
                          mix(low.r4, high.r4), mix(low.mirror_x2, high.mirror_x2),
                          mix(low.mirror_vref, high.mirror_vref), mix(low.input_error, high.input_error),
                          mix(low.sense_current, high.sense_current))
    raise ModelError(f"{temp:g} C is outside the swept temperatures")


# Untrimmed sigma

@dataclass
class Sigmas:
    """Mismatch of the parts, one sigma each, from the mismatch benches."""

    unit_is: float          # relative IS of one npn13G2 unit
    q1_units: int
    q2_units: int
    source_current: float   # relative drain current of one PMOS source
    amplifier_offset: float  # volts at the amplifier input
    segment: float = 0.0     # relative value of one resistor segment
    segment_ohms: float = 1.0

    @property
    def q1_is(self):
        return self.unit_is / math.sqrt(self.q1_units)

    @property
    def q2_is(self):
        return self.unit_is / math.sqrt(self.q2_units)


def sensitivity(blocks, change, step):
    """dVREF per unit of one part's change, by a central difference of the solution."""
    up = solve(change(blocks, step)).vref
    down = solve(change(blocks, -step)).vref
    return (up - down) / (2 * step)


def resistor_sigma(sigmas, ohms):
    # a resistor of n equal segments in series averages n draws
    return sigmas.segment / math.sqrt(max(ohms / sigmas.segment_ohms, 1.0))


def with_resistor(name):
    def change(blocks, relative):
        return _replace(blocks, **{name: getattr(blocks, name) * (1 + relative)})
    return change


def shifted_cluster(cluster, relative_is):
    # A larger IS lowers VBE by NF VT ln(1 + dIS) at every current.
    shifts = [cluster.emission_voltage(current) * math.log(1 + relative_is) for current in cluster.currents]
    return Cluster(list(cluster.currents), [vbe - shift for vbe, shift in zip(cluster.vbe, shifts)])


def with_q1_is(blocks, relative):
    return _replace(blocks, q1=shifted_cluster(blocks.q1, relative))


def with_q2_is(blocks, relative):
    return _replace(blocks, q2=shifted_cluster(blocks.q2, relative))


def with_m1(blocks, relative):
    # M1 alone larger: the other two branches are smaller against it
    return _replace(blocks, mirror_x2=blocks.mirror_x2 / (1 + relative),
                    mirror_vref=blocks.mirror_vref / (1 + relative))


def with_m2(blocks, relative):
    return _replace(blocks, mirror_x2=blocks.mirror_x2 * (1 + relative))


def with_m3(blocks, relative):
    return _replace(blocks, mirror_vref=blocks.mirror_vref * (1 + relative))


def with_offset(blocks, volts):
    return _replace(blocks, input_error=blocks.input_error + volts)


def _replace(blocks, **changes):
    values = dict(blocks.__dict__)
    values.update(changes)
    return Blocks(**values)


RESISTORS = ("r1", "r3a", "r3b", "r4")


def sensitivities(blocks):
    """dVREF per relative change of each part, and per volt of the amplifier's input error."""
    return {
        "q1": sensitivity(blocks, with_q1_is, 0.01),
        "q2": sensitivity(blocks, with_q2_is, 0.01),
        "m1": sensitivity(blocks, with_m1, 0.001),
        "m2": sensitivity(blocks, with_m2, 0.001),
        "m3": sensitivity(blocks, with_m3, 0.001),
        "amplifier": sensitivity(blocks, with_offset, 1e-4),
        **{name: sensitivity(blocks, with_resistor(name), 0.001) for name in RESISTORS},
    }


def sigma_terms(blocks, sigmas):
    """Each part's share of the VREF sigma, in volts."""
    gains = sensitivities(blocks)
    parts = {"q1": sigmas.q1_is, "q2": sigmas.q2_is, "m1": sigmas.source_current, "m2": sigmas.source_current,
             "m3": sigmas.source_current, "amplifier": sigmas.amplifier_offset,
             **{name: resistor_sigma(sigmas, getattr(blocks, name)) for name in RESISTORS}}
    return {name: abs(gains[name]) * parts[name] for name in gains}


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def vref_sigma(blocks, sigmas):
    return root_sum_square(sigma_terms(blocks, sigmas).values())


# Agreement

def largest_difference(model_vref, transistor_vref):
    if len(model_vref) != len(transistor_vref) or not model_vref:
        raise ModelError("model and transistor curves differ in length")
    return max(abs(model - transistor) for model, transistor in zip(model_vref, transistor_vref))


# Noise

@dataclass
class NoiseParts:
    """Noise densities of the unit parts against frequency, from block .noise benches at the working point."""

    frequencies: list
    amplifier: list          # V/rtHz at the amplifier's input
    source: list             # A/rtHz of one PMOS source's drain current
    source_current: float
    segments: dict           # resistor: V/rtHz across one segment at that resistor's current
    segment_volts: dict      # resistor: DC volts across that segment
    segment_ohms: dict
    q1_unit: list            # V/rtHz across one current-fed unit of each cluster
    q2_unit: list
    filter_gain: list = None  # |VREF / VRAW| of the output filter with its bypass open
    filter_own: list = None   # V/rtHz at VREF from the filter's own devices (R_F's kT/C)


def check_spectrum(frequencies, density):
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise ModelError("a noise density needs one value at each of two or more frequencies")
    if any(not high > low for low, high in zip(frequencies, frequencies[1:])) or not frequencies[0] > 0:
        raise ModelError("noise frequencies must be positive and rising")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise ModelError("a noise density is negative or not finite")


def noise_terms(blocks, parts, q1_units, q2_units):
    """Each part's noise density at VREF against frequency, V/rtHz, through the sigma's sensitivities.

    A unit's voltage noise at a forced current is a relative IS noise of v / (NF VT), and a resistor of
    n segments averages n segments' relative noise, as for the sigma. With the output filter's parts
    given, each core term passes the filter's gain, and the filter's own noise is one more term."""
    solution = solve(blocks)
    gains = sensitivities(blocks)
    relative = {
        "q1": [value / blocks.q1.emission_voltage(solution.q1_current) / math.sqrt(q1_units)
               for value in parts.q1_unit],
        "q2": [value / blocks.q2.emission_voltage(solution.r1_current) / math.sqrt(q2_units)
               for value in parts.q2_unit],
        "amplifier": parts.amplifier,
        **{name: [value / parts.source_current for value in parts.source] for name in ("m1", "m2", "m3")},
    }
    for name in RESISTORS:
        segments = max(getattr(blocks, name) / parts.segment_ohms[name], 1.0)
        relative[name] = [value / parts.segment_volts[name] / math.sqrt(segments) for value in parts.segments[name]]
    for density in relative.values():
        check_spectrum(parts.frequencies, density)
    terms = {name: [abs(gains[name]) * value for value in relative[name]] for name in gains}
    if parts.filter_gain is None:
        return terms
    check_spectrum(parts.frequencies, parts.filter_gain)
    check_spectrum(parts.frequencies, parts.filter_own)
    terms = {name: [value * gain for value, gain in zip(values, parts.filter_gain)] for name, values in terms.items()}
    terms["filter"] = list(parts.filter_own)
    return terms


def total_density(terms):
    return [root_sum_square(values) for values in zip(*terms.values())]


def rms(frequencies, density):
    """Root of the integral of density squared, each interval taken as a power law (exact for white and 1/f noise)."""
    check_spectrum(frequencies, density)
    power = 0.0
    for f1, f2, d1, d2 in zip(frequencies, frequencies[1:], density, density[1:]):
        s1, s2 = d1 * d1, d2 * d2
        if s1 == 0 or s2 == 0:
            power += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            power += s1 * f1 * math.log(ratio)
        else:
            power += s1 * f1 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(power)
