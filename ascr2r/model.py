"""Model of the ascr2r DAC's errors and noise"""

import dataclasses
import math

import numpy as np

from . import measure

BITS = 10
SAMPLE_RATE = 5e6
SETTLE_TIME = 1 / SAMPLE_RATE
TONE_SAMPLES = 4096
TONE_CYCLES = 2039
NOISE_SEED = 20240


class BadWiring(measure.BadRecord):
    """Leg states that no single code line explains."""


class SharedPattern(measure.BadRecord):
    """Legs or code lines that keep one state pattern over a list of codes, so KCL cannot tell them apart."""


# Ladder sections: binary legs on CODE[6:0], unary legs on the thermometer lines of CODE[9:7]
BINARY = 7
UNARY = 7
LEGS = BINARY + UNARY
SEGMENT_CODES = 1 << BINARY

# Node of every leg within its ladder: taps 0-6, then the summing node
NODES = BINARY + 1
LEG_NODE = np.array(list(range(BINARY)) + [BINARY] * UNARY)

# Code lines at the analog top: D0-D6 first, then U0-U6
LINE_NAMES = tuple(f"d{bit}" for bit in range(BINARY)) + tuple(f"u{line}" for line in range(UNARY))

# The null vector must stand this far below the next singular value, or two elements are not told apart
NULL_MARGIN = 100

# Switching order of the unary legs: the offset of ladder P's leg driven by U[j] from the array's
# centre, in leg pitches. Ladder M's leg j sits at the mirror image, so that a linear gradient
# leaves the same error in OUTP - OUTM at every count of high legs.
UNARY_PLACES = (0.5, -1.5, 2.5, -3.5, 4.5, -5.5, 6.5)


@dataclasses.dataclass
class Ladder:
    """Conductances of one ladder and its summing-node network, in siemens.

    leg[0:7] are the binary legs (a pair of R' each) on taps 0-6, and leg[7:14] the unary legs
    (eight R' each) on the summing node. series[k] joins tap k to tap k+1, link is the series 7R
    from tap 6 to the summing node, and terminal is the terminating leg on tap 0. A leg's driver
    is its PMOS to VREFH when the leg is high and its NMOS to VREFL when it is low. Leg k is high
    when code line line[k] differs from inverted[k].
    """

    leg: np.ndarray
    series: np.ndarray
    link: float
    terminal: float
    feedback: float
    shunt: float
    on_high: np.ndarray
    on_low: np.ndarray
    terminal_on: float
    line: np.ndarray = dataclasses.field(default_factory=lambda: np.arange(LEGS))
    inverted: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(LEGS, dtype=bool))

    def high(self, codes):
        """Leg states at the given codes, legs by codes."""
        return code_lines(codes)[self.line] ^ self.inverted[:, None]

    def leg_conductance(self, high):
        """Conductance of every leg with its driver, for the driver states given (legs by codes)."""
        on = np.where(high, self.on_high[:, None], self.on_low[:, None])
        return 1 / (1 / self.leg[:, None] + on)


@dataclasses.dataclass
class Buffer:
    """Fully differential buffer in the inverting connection: Vd = gain (INP - INM - offset).

    Within a sample period Vd moves toward the settled value with the slope (target - Vd) / time_constant,
    clipped at +-slew_rate.
    """

    gain: float
    offset: float
    common_mode: float
    bandwidth: float
    noise_density: float
    slew_rate: float
    time_constant: float


@dataclasses.dataclass
class Dac:
    ladder_p: Ladder
    ladder_m: Ladder
    buffer: Buffer
    vrefh: float
    vrefl: float = 0.0


def code_bits(codes):
    """CODE[i] of every code, bits by codes."""
    codes = np.asarray(codes, dtype=int)
    return (codes[None, :] >> np.arange(BITS)[:, None]) & 1 == 1


def thermometer(codes):
    """U[j] = CODE[9:7] > j of every code, lines by codes."""
    count = np.asarray(codes, dtype=int) >> BINARY
    return count[None, :] > np.arange(UNARY)[:, None]


def code_lines(codes):
    """D0-D6 and U0-U6 of every code, lines by codes."""
    return np.concatenate([code_bits(codes)[:BINARY], thermometer(codes)])


def leg_names():
    return [f"binary leg {bit}" for bit in range(BINARY)] + [f"unary leg {line}" for line in range(UNARY)]


def shared_patterns(patterns, names):
    """Pairs of names whose state patterns (names by codes) are equal, complementary or constant."""
    patterns = np.asarray(patterns, dtype=bool)
    found = [f"{names[row]} never changes" for row in range(len(patterns))
             if np.all(patterns[row]) or not np.any(patterns[row])]
    for first in range(len(patterns)):
        for second in range(first + 1, len(patterns)):
            if np.array_equal(patterns[first], patterns[second]):
                found.append(f"{names[first]} and {names[second]} share one state pattern")
            elif np.array_equal(patterns[first], ~patterns[second]):
                found.append(f"{names[first]} and {names[second]} have complementary state patterns")
    return found


def check_codes(codes):
    """Refuse a list of operating points at which two code lines cannot be told apart."""
    found = shared_patterns(code_lines(codes), LINE_NAMES)
    if found:
        counts = sorted(set(int(code) >> BINARY for code in codes))
        raise SharedPattern(f"{', '.join(found)} at these codes (unary counts {counts})")


def check_legs(high, side):
    """Refuse leg states (codes by legs) in which two unary legs of one ladder share a pattern."""
    high = np.asarray(high, dtype=bool)
    found = shared_patterns(high[:, BINARY:].T, leg_names()[BINARY:])
    if found:
        raise SharedPattern(f"ladder {side.upper()}: {', '.join(found)}")


def ideal(vdd, unit=10e3, gain=1e9, bandwidth=1e9, noise_density=0.0, slew_rate=math.inf):
    """A DAC with exact unit resistors, ideal drivers and a buffer without offset."""
    leg = np.concatenate([np.full(BINARY, 1 / (2 * unit)), np.full(UNARY, 1 / (8 * unit))])
    ladder = Ladder(leg=leg, series=np.full(BINARY - 1, 1 / unit), link=1 / (7 * unit), terminal=1 / (2 * unit),
                    feedback=3 / (2 * unit), shunt=1 / unit, on_high=np.zeros(LEGS), on_low=np.zeros(LEGS),
                    terminal_on=0.0)
    buffer = Buffer(gain=gain, offset=0.0, common_mode=vdd / 2, bandwidth=bandwidth, noise_density=noise_density,
                    slew_rate=slew_rate, time_constant=1 / (2 * math.pi * bandwidth))
    return Dac(ladder_p=ladder, ladder_m=dataclasses.replace(ladder, inverted=np.ones(LEGS, dtype=bool)),
               buffer=buffer, vrefh=vdd)


def _stamp_ladder(matrix, source, ladder, codes, first, output, vrefh, vrefl):
    """Add one ladder's nodal equations to the batch, taps at first..first+6, its summing node at first+7."""
    summing = first + BINARY

    # legs from their rails through the drivers
    high = ladder.high(codes)
    conductance = ladder.leg_conductance(high)
    rail = np.where(high, vrefh, vrefl)
    for leg in range(LEGS):
        node = first + LEG_NODE[leg]
        matrix[:, node, node] += conductance[leg]
        source[:, node] += conductance[leg] * rail[leg]
    terminal = 1 / (1 / ladder.terminal + ladder.terminal_on)
    matrix[:, first, first] += terminal
    source[:, first] += terminal * vrefl

    # series resistors between the taps, and the 7R up to the summing node
    values = list(ladder.series) + [ladder.link]
    for lower, value in enumerate(values):
        upper = lower + 1
        matrix[:, first + upper, first + upper] += value
        matrix[:, first + lower, first + lower] += value
        matrix[:, first + upper, first + lower] -= value
        matrix[:, first + lower, first + upper] -= value

    # feedback from the opposite output and the shunt to VSSA
    matrix[:, summing, summing] += ladder.feedback + ladder.shunt
    matrix[:, summing, output] -= ladder.feedback


def node_voltages(dac, codes=None):
    """Nodal solution at every code: taps 0-6 and INP of ladder P, the same of ladder M, OUTP, OUTM."""
    if codes is None:
        codes = np.arange(measure.CODES)
    codes = np.asarray(codes, dtype=int)
    size = 2 * NODES + 2
    outp, outm = 2 * NODES, 2 * NODES + 1
    inp, inm = NODES - 1, 2 * NODES - 1
    matrix = np.zeros((codes.size, size, size))
    source = np.zeros((codes.size, size))

    # ladder P is fed back from OUTM, ladder M from OUTP
    _stamp_ladder(matrix, source, dac.ladder_p, codes, 0, outm, dac.vrefh, dac.vrefl)
    _stamp_ladder(matrix, source, dac.ladder_m, codes, NODES, outp, dac.vrefh, dac.vrefl)

    # buffer: differential gain with offset, common mode held
    buffer = dac.buffer
    matrix[:, outp, outp] = 1
    matrix[:, outp, outm] = -1
    matrix[:, outp, inp] = -buffer.gain
    matrix[:, outp, inm] = buffer.gain
    source[:, outp] = -buffer.gain * buffer.offset
    matrix[:, outm, outp] = 1
    matrix[:, outm, outm] = 1
    source[:, outm] = 2 * buffer.common_mode
    return np.linalg.solve(matrix, source[:, :, None])[:, :, 0]


def transfer(dac, codes=None):
    """Settled OUTP - OUTM at every code."""
    volts = node_voltages(dac, codes)
    return volts[:, 2 * NODES] - volts[:, 2 * NODES + 1]


def linearity(dac):
    """Largest |INL| and |DNL| over all codes, in LSB of the endpoint line."""
    return transfer_linearity(transfer(dac))


def transfer_linearity(volts):
    """Largest |INL| and |DNL| of a transfer record, in LSB of the endpoint line."""
    inl, _ = measure.worst(measure.inl(volts))
    dnl, _ = measure.worst(measure.dnl(volts))
    return abs(inl), abs(dnl)


def smallest_step(volts):
    """Smallest of the 1023 code steps of a transfer record, in LSB of the endpoint line."""
    return float(np.min(measure.dnl(volts)) + 1)


def tone_codes(samples=TONE_SAMPLES, cycles=TONE_CYCLES):
    """Codes of a full-scale sine with the given whole number of cycles in the record."""
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    middle = measure.FULL_SCALE_CODE / 2
    return np.rint(middle + middle * np.sin(phase)).astype(int)


def settle(levels, slew_rate, time_constant, period=SETTLE_TIME, start=None):
    """End value and mean of every sample period of a waveform that settles toward each level in turn.

    In each period the waveform v moves toward the level x with dv/dt = (x - v) / tau, clipped at
    +-S. From the error e0 = x - v0 at the period's start it slews for t1 = (|e0| - S tau) / S while
    |e0| > S tau, and then falls as the exponential S tau exp(-(t - t1) / tau). The waveform starts
    at start, or at the last level.
    """
    levels = np.asarray(levels, dtype=float)
    tau, rate = time_constant, slew_rate
    knee = rate * tau
    ends = np.empty(levels.size)
    means = np.empty(levels.size)
    value = levels[-1] if start is None else start
    for index, level in enumerate(levels):
        error = level - value
        sign = math.copysign(1.0, error)

        # slewing segment, up to the whole period
        slewing, area, reached = 0.0, 0.0, value
        if abs(error) > knee:
            slewing = min((abs(error) - knee) / rate, period)
            area = slewing * (value + sign * rate * slewing / 2)
            reached = value + sign * rate * slewing

        # exponential segment for the rest of the period
        rest = period - slewing
        remaining = level - reached
        decay = math.exp(-rest / tau)
        area += level * rest - remaining * tau * (1 - decay)
        value = level - remaining * decay
        ends[index] = value
        means[index] = area / period
    return ends, means


def equivalent_slew_rate(step, time_constant, area):
    """The slew rate that gives a clipped first-order step the same error area as a measured one.

    A step of size D that slews at S down to the knee x = S tau and then settles with tau leaves
    the error area D tau + (D - x)^2 / (2 S). Solving for x gives the smaller root of
    x^2 - 2 (D + E / tau) x + D^2 = 0, with E the area beyond D tau. A step with no excess area
    settles linearly and has no slew limit.
    """
    size = abs(step)
    excess = area - size * time_constant
    if excess <= 0:
        return math.inf
    middle = size + excess / time_constant
    knee = middle - math.sqrt(middle ** 2 - size ** 2)
    return knee / time_constant


def waveform(dac, codes, seed=NOISE_SEED):
    """End-of-period values and period means of OUTP - OUTM for a code sequence at 5 MS/s, with the output noise.

    The sequence is settled twice and the second pass is kept, so that a coherent record starts in its
    own steady state. The same noise sample is added to the end value and the mean of each period.
    """
    buffer = dac.buffer
    levels = transfer(dac)[np.asarray(codes, dtype=int)]
    ends, _ = settle(levels, buffer.slew_rate, buffer.time_constant)
    ends, means = settle(levels, buffer.slew_rate, buffer.time_constant, start=ends[-1])

    # add the output noise over the Nyquist band
    sigma = buffer.noise_density * math.sqrt(SAMPLE_RATE / 2)
    noise = np.random.default_rng(seed).normal(0.0, sigma, levels.size)
    return ends + noise, means + noise


def tone(dac, samples=TONE_SAMPLES, cycles=TONE_CYCLES, seed=NOISE_SEED):
    """End-of-period values and period means of OUTP - OUTM for a near-Nyquist tone at 5 MS/s."""
    return waveform(dac, tone_codes(samples, cycles), seed)


def ladder_conductances(legs, terminal, taps, summing, output):
    """Conductances of one ladder from node voltages at several operating points, by KCL at every node.

    legs: voltages of the 14 leg nodes (points by legs, binary legs 0-6 then unary legs 0-6),
    terminal: the terminating leg node, taps: taps 0-6 (points by 7), summing: INP or INM, output:
    the opposite output that feeds it back. The result has an arbitrary common scale, fixed later
    by a current: leg (14), series (6), link, terminal, feedback, shunt, and the singular values
    of the system, smallest last.
    """
    legs = np.atleast_2d(np.asarray(legs, dtype=float))
    taps = np.atleast_2d(np.asarray(taps, dtype=float))
    terminal = np.asarray(terminal, dtype=float)
    summing = np.asarray(summing, dtype=float)
    output = np.asarray(output, dtype=float)
    points = legs.shape[0]
    if (legs.shape != (points, LEGS) or taps.shape != (points, BINARY)
            or terminal.shape != (points,) or summing.shape != (points,) or output.shape != (points,)):
        raise measure.BadRecord("the node voltages do not match the ladder's nets")
    nodes = np.column_stack([taps, summing])

    # unknowns: legs, series, link, terminal, feedback, shunt
    series = LEGS
    link = series + BINARY - 1
    end = link + 1
    rows = []
    for point in range(points):
        for node in range(NODES):
            row = np.zeros(end + 3)
            for leg in np.nonzero(LEG_NODE == node)[0]:
                row[leg] = legs[point, leg] - nodes[point, node]
            if node > 0:
                row[series + node - 1] = nodes[point, node - 1] - nodes[point, node]
            if node < NODES - 1:
                row[series + node] = nodes[point, node + 1] - nodes[point, node]
            else:
                row[end + 1] = output[point] - nodes[point, node]
                row[end + 2] = -nodes[point, node]
            if node == 0:
                row[end] = terminal[point] - nodes[point, 0]
            rows.append(row)
    system = np.array(rows)
    if not np.all(np.isfinite(system)):
        raise measure.BadRecord("a node voltage is not finite")

    # take the null vector, scaled column by column to keep the system balanced
    norms = np.linalg.norm(system, axis=0)
    if np.any(norms == 0):
        raise measure.BadRecord("an element carries no current at any operating point")
    _, singular, vectors = np.linalg.svd(system / norms)
    if singular[-2] < NULL_MARGIN * singular[-1]:
        raise SharedPattern(f"KCL leaves more than one set of conductances (the two smallest singular values "
                            f"are {singular[-2] / singular[0]:.3g} and {singular[-1] / singular[0]:.3g})")
    values = vectors[-1] / norms
    values = values / values[0]
    if np.any(values <= 0):
        raise measure.BadRecord("a conductance from KCL is not positive")
    return {"leg": values[:LEGS], "series": values[series:link], "link": values[link], "terminal": values[end],
            "feedback": values[end + 1], "shunt": values[end + 2], "singular": singular / singular[0]}


def leg_currents(conductances, legs, taps, summing):
    """Current of every leg from its driver into its node (points by legs)."""
    nodes = np.column_stack([np.atleast_2d(taps), np.asarray(summing)])
    return conductances["leg"][None, :] * (np.atleast_2d(legs) - nodes[:, LEG_NODE])


def on_resistances(conductances, high, legs, terminal, taps, summing, vrefh, vrefl):
    """Mean PMOS and NMOS on-resistance of every leg's driver, and the terminating NMOS, from the leg currents."""
    current = leg_currents(conductances, legs, taps, summing)
    legs = np.atleast_2d(legs)
    high = np.asarray(high, dtype=bool)
    if np.any(np.all(high, axis=0)) or np.any(np.all(~high, axis=0)):
        raise measure.BadRecord("a driver is never seen in one of its states")
    pmos = np.where(high, (vrefh - legs) / np.where(high, current, 1), np.nan)
    nmos = np.where(~high, (legs - vrefl) / np.where(high, 1, -current), np.nan)
    terminal_current = conductances["terminal"] * (np.atleast_2d(taps)[:, 0] - np.asarray(terminal))
    terminal_on = np.mean((np.asarray(terminal) - vrefl) / terminal_current)
    return np.nanmean(pmos, axis=0), np.nanmean(nmos, axis=0), float(terminal_on)


def wiring(codes, high):
    """The code line and polarity that every leg follows, from its state at the given codes (codes by legs).

    A leg may follow any of D0-D6 and U0-U6, so a binary bit or a thermometer line wired to the
    wrong leg is followed, and a leg that matches no line or several is refused.
    """
    lines = code_lines(codes).T
    high = np.asarray(high, dtype=bool)
    if high.shape != (lines.shape[0], LEGS):
        raise BadWiring(f"{high.shape[1] if high.ndim == 2 else 0} legs at {high.shape[0]} codes, "
                        f"where {LEGS} legs at {lines.shape[0]} codes were expected")
    line, inverted = [], []
    for leg, name in enumerate(leg_names()):
        found = [(candidate, polarity) for candidate in range(LEGS) for polarity in (False, True)
                 if np.array_equal(lines[:, candidate] ^ polarity, high[:, leg])]
        if len(found) != 1:
            raise BadWiring(f"{name} follows {len(found)} code lines at these codes")
        line.append(found[0][0])
        inverted.append(found[0][1])
    return np.array(line), np.array(inverted)


def buffer_fit(inp, inm, outp, outm):
    """Differential gain and input-referred offset from INP - INM = (OUTP - OUTM) / gain + offset."""
    error = np.asarray(inp) - np.asarray(inm)
    differential = np.asarray(outp) - np.asarray(outm)
    if np.ptp(differential) == 0:
        raise measure.BadRecord("the output never moves, so the gain is unknown")
    slope, offset = np.polyfit(differential, error, 1)
    if slope <= 0:
        raise measure.BadRecord(f"the buffer's gain is not positive (slope {slope:.3g})")
    return 1 / slope, offset
