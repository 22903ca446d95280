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
    """Leg states that no single code bit explains."""


@dataclasses.dataclass
class Ladder:
    """Conductances of one R-2R ladder and its summing-node network, in siemens.

    leg[k] is the pair of R' between driver k and its tap, series[k] joins tap k+1 to tap k
    (tap 9 is the summing node), terminal is the terminating leg on tap 0. The driver of a leg is
    its PMOS to VREFH when the leg is high and its NMOS to VREFL when it is low. Leg k is high when
    CODE[bit[k]] differs from inverted[k].
    """

    leg: np.ndarray
    series: np.ndarray
    terminal: float
    feedback: float
    shunt: float
    on_high: np.ndarray
    on_low: np.ndarray
    terminal_on: float
    bit: np.ndarray = dataclasses.field(default_factory=lambda: np.arange(BITS))
    inverted: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(BITS, dtype=bool))

    def high(self, codes):
        """Leg states at the given codes, legs by codes."""
        return code_bits(codes)[self.bit] ^ self.inverted[:, None]

    def leg_conductance(self, high):
        """Conductance of every leg with its driver, for the driver states given (bits by codes)."""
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


def ideal(vdd, unit=10e3, gain=1e9, bandwidth=1e9, noise_density=0.0, slew_rate=math.inf):
    """A DAC with exact unit resistors, ideal drivers and a buffer without offset."""
    ladder = Ladder(leg=np.full(BITS, 1 / (2 * unit)), series=np.full(BITS - 1, 1 / unit), terminal=1 / (2 * unit),
                    feedback=3 / (2 * unit), shunt=1 / unit, on_high=np.zeros(BITS), on_low=np.zeros(BITS),
                    terminal_on=0.0)
    buffer = Buffer(gain=gain, offset=0.0, common_mode=vdd / 2, bandwidth=bandwidth, noise_density=noise_density,
                    slew_rate=slew_rate, time_constant=1 / (2 * math.pi * bandwidth))
    return Dac(ladder_p=ladder, ladder_m=dataclasses.replace(ladder, inverted=np.ones(BITS, dtype=bool)),
               buffer=buffer, vrefh=vdd)


def _stamp_ladder(matrix, source, ladder, codes, first, output, vrefh, vrefl):
    """Add one ladder's nodal equations to the batch, taps at first..first+8, its summing node at first+9."""
    summing = first + BITS - 1

    # legs from their rails through the drivers
    high = ladder.high(codes)
    conductance = ladder.leg_conductance(high)
    rail = np.where(high, vrefh, vrefl)
    for bit in range(BITS):
        node = first + bit
        matrix[:, node, node] += conductance[bit]
        source[:, node] += conductance[bit] * rail[bit]
    terminal = 1 / (1 / ladder.terminal + ladder.terminal_on)
    matrix[:, first, first] += terminal
    source[:, first] += terminal * vrefl

    # series resistors between the taps
    for bit in range(1, BITS):
        upper, lower = first + bit, first + bit - 1
        value = ladder.series[bit - 1]
        matrix[:, upper, upper] += value
        matrix[:, lower, lower] += value
        matrix[:, upper, lower] -= value
        matrix[:, lower, upper] -= value

    # feedback from the opposite output and the shunt to VSSA
    matrix[:, summing, summing] += ladder.feedback + ladder.shunt
    matrix[:, summing, output] -= ladder.feedback


def node_voltages(dac, codes=None):
    """Nodal solution at every code: taps 0-8 and INP of ladder P, the same of ladder M, OUTP, OUTM."""
    if codes is None:
        codes = np.arange(measure.CODES)
    codes = np.asarray(codes, dtype=int)
    size = 2 * BITS + 2
    outp, outm = 2 * BITS, 2 * BITS + 1
    inp, inm = BITS - 1, 2 * BITS - 1
    matrix = np.zeros((codes.size, size, size))
    source = np.zeros((codes.size, size))

    # ladder P is fed back from OUTM, ladder M from OUTP
    _stamp_ladder(matrix, source, dac.ladder_p, codes, 0, outm, dac.vrefh, dac.vrefl)
    _stamp_ladder(matrix, source, dac.ladder_m, codes, BITS, outp, dac.vrefh, dac.vrefl)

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
    return volts[:, 2 * BITS] - volts[:, 2 * BITS + 1]


def linearity(dac):
    """Largest |INL| and |DNL| over all codes, in LSB of the endpoint line."""
    return transfer_linearity(transfer(dac))


def transfer_linearity(volts):
    """Largest |INL| and |DNL| of a transfer record, in LSB of the endpoint line."""
    inl, _ = measure.worst(measure.inl(volts))
    dnl, _ = measure.worst(measure.dnl(volts))
    return abs(inl), abs(dnl)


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
    """Conductances of one ladder from node voltages at several operating points, by KCL at every tap.

    legs: voltages of the ten leg nodes (points by bits), terminal: the terminating leg node,
    taps: taps 0-8 (points by 9), summing: INP or INM, output: the opposite output that feeds it back.
    The result has an arbitrary common scale, fixed later by a current: leg (10), series (9),
    terminal, feedback, shunt, and the singular values of the system, smallest last.
    """
    legs = np.atleast_2d(np.asarray(legs, dtype=float))
    taps = np.atleast_2d(np.asarray(taps, dtype=float))
    terminal = np.asarray(terminal, dtype=float)
    summing = np.asarray(summing, dtype=float)
    output = np.asarray(output, dtype=float)
    points = legs.shape[0]
    if legs.shape != (points, BITS) or taps.shape != (points, BITS - 1):
        raise measure.BadRecord("the node voltages do not match the ladder's nets")
    nodes = np.column_stack([taps, summing])

    # unknowns: legs 0-9, series 1-9, terminal, feedback, shunt
    series, end = BITS - 1, 2 * BITS - 1
    rows = []
    for point in range(points):
        for node in range(BITS):
            row = np.zeros(end + 3)
            row[node] = legs[point, node] - nodes[point, node]
            if node > 0:
                row[series + node] = nodes[point, node - 1] - nodes[point, node]
            if node < BITS - 1:
                row[series + node + 1] = nodes[point, node + 1] - nodes[point, node]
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
    values = vectors[-1] / norms
    values = values / values[BITS - 1]
    if np.any(values <= 0):
        raise measure.BadRecord("a conductance from KCL is not positive")
    return {"leg": values[:BITS], "series": values[BITS:end], "terminal": values[end],
            "feedback": values[end + 1], "shunt": values[end + 2], "singular": singular / singular[0]}


def leg_currents(conductances, legs, taps, summing):
    """Current of every leg from its driver into its tap (points by bits)."""
    nodes = np.column_stack([np.atleast_2d(taps), np.asarray(summing)])
    return conductances["leg"][None, :] * (np.atleast_2d(legs) - nodes)


def on_resistances(conductances, high, legs, terminal, taps, summing, vrefh, vrefl):
    """Mean PMOS and NMOS on-resistance of every leg's driver, and the terminating NMOS, from the leg currents."""
    current = leg_currents(conductances, legs, taps, summing)
    legs = np.atleast_2d(legs)
    high = np.asarray(high, dtype=bool)
    pmos = np.where(high, (vrefh - legs) / np.where(high, current, 1), np.nan)
    nmos = np.where(~high, (legs - vrefl) / np.where(high, 1, -current), np.nan)
    if np.any(np.all(high, axis=0)) or np.any(np.all(~high, axis=0)):
        raise measure.BadRecord("a driver is never seen in one of its states")
    terminal_current = conductances["terminal"] * (np.atleast_2d(taps)[:, 0] - np.asarray(terminal))
    terminal_on = np.mean((np.asarray(terminal) - vrefl) / terminal_current)
    return np.nanmean(pmos, axis=0), np.nanmean(nmos, axis=0), float(terminal_on)


def wiring(codes, high):
    """The code bit and polarity that every leg follows, from its state at the given codes (codes by legs)."""
    bits = code_bits(codes).T
    high = np.asarray(high, dtype=bool)
    bit, inverted = [], []
    for leg in range(high.shape[1]):
        found = [(candidate, polarity) for candidate in range(BITS) for polarity in (False, True)
                 if np.array_equal(bits[:, candidate] ^ polarity, high[:, leg])]
        if len(found) != 1:
            raise BadWiring(f"leg {leg} follows {len(found)} code bits at these codes")
        bit.append(found[0][0])
        inverted.append(found[0][1])
    return np.array(bit), np.array(inverted)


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
