"""Measurements of DAC records"""

import math

import numpy as np

CODES = 1024
FULL_SCALE_CODE = CODES - 1


class BadRecord(ValueError):
    """A record that is truncated, garbled or does not hold what the measurement needs."""


def read_table(path, names):
    """Read a whitespace table with a header line (ngspice wrdata with wr_vecnames and wr_singlescale)."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 3:
        raise BadRecord(f"{path}: {len(lines)} lines, too short to be a record")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BadRecord(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BadRecord(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a number in {' '.join(words)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadRecord(f"{path}: a value is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def check_time(time):
    """Refuse a time axis that is not strictly increasing."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise BadRecord("the time axis is empty or not finite")
    if np.any(np.diff(time) <= 0):
        raise BadRecord("the time axis does not increase")
    return time


def sample(time, value, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    time = check_time(time)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BadRecord(f"a sample instant lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, np.asarray(value, dtype=float))


def period_means(time, value, bounds):
    """Mean of a piecewise-linear record over each interval between consecutive bounds."""
    time = check_time(time)
    bounds = np.asarray(bounds, dtype=float)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise BadRecord("the values do not match the time axis or are not finite")
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise BadRecord("the bounds do not increase")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise BadRecord(f"a bound lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")

    # put the bounds on the time axis, then integrate by trapezoids, exact for a linear interpolation
    merged = np.union1d(time, bounds)
    level = np.interp(merged, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(merged) * (level[1:] + level[:-1]) / 2)])
    at = area[np.searchsorted(merged, bounds)]
    return np.diff(at) / np.diff(bounds)


def worst(values):
    """The value of largest magnitude and its index; the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BadRecord("no finite values to pick from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def endpoint_line(codes, volts):
    """Offset and LSB of the line through the samples at code 0 and code 1023."""
    codes = np.asarray(codes)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape:
        raise BadRecord("codes and values differ in length")
    if not np.all(np.isfinite(volts)):
        raise BadRecord("a sample is not finite")
    ends = []
    for end in (0, FULL_SCALE_CODE):
        picked = volts[codes == end]
        if picked.size == 0:
            raise BadRecord(f"no sample at code {end}")
        ends.append(picked.mean())
    lsb = (ends[1] - ends[0]) / FULL_SCALE_CODE
    return ends[0], lsb


def endpoint_errors(codes, volts):
    """Error of each sample from the endpoint line, in LSB of that line."""
    start, lsb = endpoint_line(codes, volts)
    if lsb == 0:
        raise BadRecord("the endpoints are equal, so there is no LSB")
    return (np.asarray(volts, dtype=float) - start - lsb * np.asarray(codes)) / lsb


def span_fault(span, ideal, tolerance=0.02):
    """Why a measured span is refused (wrong sign or outside the tolerance of its ideal), or an empty string."""
    if not math.isfinite(span):
        return f"the span is not finite ({span})"
    if span * ideal <= 0:
        return f"the span {span:.6g} V has the wrong sign against the ideal {ideal:.6g} V"
    if abs(span / ideal - 1) > tolerance:
        return f"the span {span:.6g} V is {100 * (span / ideal - 1):+.2f}% from the ideal {ideal:.6g} V"
    return ""


def transfer(volts):
    """Check a whole 1024-code record and return it as an array."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise BadRecord(f"a transfer record has {CODES} codes, this one {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise BadRecord("a code's value is not finite")
    return volts


def inl(volts):
    """Integral nonlinearity of every code against the endpoint line, in LSB."""
    volts = transfer(volts)
    return endpoint_errors(np.arange(CODES), volts)


def dnl(volts):
    """Differential nonlinearity of every step, code k-1 to k for k = 1..1023, in LSB of the endpoint line."""
    volts = transfer(volts)
    lsb = (volts[-1] - volts[0]) / FULL_SCALE_CODE
    if lsb == 0:
        raise BadRecord("the endpoints are equal, so there is no LSB")
    return np.diff(volts) / lsb - 1


def worst_step(volts):
    """The code whose step from the code below has the largest DNL, and that DNL with its sign."""
    value, index = worst(dnl(volts))
    return index + 1, value


def window(time, start, stop):
    """Slice of the record from the last sample at or before start to the last sample at or before stop."""
    time = check_time(time)
    if not time[0] <= start < stop:
        raise BadRecord(f"the window {start:.4g} to {stop:.4g} s does not start inside the record")
    first = int(np.searchsorted(time, start, side="right")) - 1
    last = int(np.searchsorted(time, stop, side="right"))
    if last - first < 3:
        raise BadRecord(f"the window {start:.4g} to {stop:.4g} s holds fewer than three samples")
    return slice(first, last)


def settling_time(time, value, edge, tolerance):
    """Time from the edge until the value last enters the band of +-tolerance around its final value.

    The final value is the mean of the record's last tenth after the edge, which must itself lie inside the band.
    """
    time = check_time(time)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise BadRecord("the values do not match the time axis or are not finite")
    if not time[0] <= edge < time[-1]:
        raise BadRecord("the edge lies outside the record")
    after = time >= edge
    tail = time >= time[-1] - 0.1 * (time[-1] - edge)
    final = value[tail].mean()
    error = np.abs(value - final)
    if np.any(error[tail] > tolerance):
        raise BadRecord("the record ends before the value has settled")
    outside = np.nonzero(after & (error > tolerance))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    # interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0)
    return crossing - edge, final


# The slope is read over this window, so that one short time step cannot make a slope
SLOPE_WINDOW = 1e-9
# The final exponential is read where its envelope lies between these fractions of the step
ENVELOPE_BAND = (1e-2, 1e-4)


def step_dynamics(time, value, edge, stop):
    """Size, steepest slope and final time constant of one step in the window from edge to stop.

    The step runs from the last sample before the edge to the last sample of the window. The
    steepest slope is the largest change over any SLOPE_WINDOW after the edge, divided by that
    window. The final time constant comes from the envelope of the remaining error, the largest
    |final - value| from each instant to the window's end, which falls as one exponential once the
    step settles whether it rings or not: a line through its logarithm over ENVELOPE_BAND of the
    step. The linear slope is the step over that time constant, the steepest slope of a first-order
    response of the same settling. The area is the integral of the remaining error from the edge
    on, in the step's own direction, which is what the step costs a period mean.
    """
    time = check_time(time)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise BadRecord("the values do not match the time axis or are not finite")
    inside = window(time, edge, stop)
    start = value[inside][0]
    time, value = time[inside], value[inside]
    step = value[-1] - start
    if step == 0:
        raise BadRecord("the step has no size")

    # steepest slope over the slope window, on a uniform grid inside the window
    grid = np.arange(edge, time[-1], SLOPE_WINDOW / 20)
    if grid.size < 40:
        raise BadRecord("the window is too short to read a slope")
    sampled = np.interp(grid, time, value)
    shift = 20
    slope = np.max(np.abs(sampled[shift:] - sampled[:-shift])) / SLOPE_WINDOW

    # the window must end settled: its last tenth moves by less than the band's low end
    tail = time >= time[-1] - 0.1 * (time[-1] - edge)
    high, low = ENVELOPE_BAND
    if np.ptp(value[tail]) > low * abs(step):
        raise BadRecord(f"the step still moves by {np.ptp(value[tail]) / abs(step):.2g} of its size in the window's last tenth")

    # envelope of the remaining error, from each instant to the end
    error = np.abs(value[-1] - value) / abs(step)
    envelope = np.maximum.accumulate(error[::-1])[::-1]
    band = (envelope <= high) & (envelope >= low) & (time > edge)
    if np.count_nonzero(band) < 5:
        raise BadRecord(f"the error's envelope does not fall from {high:g} to {low:g} of the step in the window")

    # a ringing step is read at the peaks of its error, a smooth one all along its envelope
    peaks = np.zeros_like(band)
    peaks[1:-1] = (error[1:-1] > error[:-2]) & (error[1:-1] >= error[2:])
    fitted = band & peaks if np.count_nonzero(band & peaks) >= 3 else band & (error == envelope)
    if np.count_nonzero(fitted) < 3:
        raise BadRecord("too few points of the error's envelope to read its time constant")
    rate, _ = np.polyfit(time[fitted], np.log(envelope[fitted]), 1)
    if rate >= 0:
        raise BadRecord("the error's envelope does not fall")
    tau = -1 / rate

    # area of the remaining error from the edge to the window's end
    length = time[-1] - edge
    mean, = period_means(time, value, [edge, time[-1]])
    area = float((value[-1] - mean) * length * np.sign(step))
    return {"step": step, "slope": slope, "tau": tau, "linear_slope": abs(step) / tau, "area": area}
