# -----------------------------------------------------------------------------
# measure.py  Figures of the tracking transient
# -----------------------------------------------------------------------------

import math

import numpy as np


class MeasurementError(ValueError):
    """A record that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def checked(time, *signals, least=16):
    """Arrays of equal length, finite, with strictly rising time."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < least:
        raise MeasurementError(f"record has {time.size} samples, at least {least} needed")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("time holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    arrays = []
    for index, signal in enumerate(signals):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError(f"signal {index} has {signal.size} samples against {time.size} of time")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError(f"signal {index} holds NaN or infinite values")
        arrays.append(signal)
    return time, arrays


def uniform(time, signals, step):
    """Signals resampled onto a uniform grid of the given step."""
    time, signals = checked(time, *signals)
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    grid = grid[grid <= time[-1]]
    return grid, [np.interp(grid, time, signal) for signal in signals]


def window(time, signals, start, stop):
    """The part of a record between start and stop, both inside it."""
    time, signals = checked(time, *signals)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    return time[keep], [signal[keep] for signal in signals]


def mean_over_time(time, signal):
    """Time average by the trapezoidal rule, for non-uniform steps."""
    time, (signal,) = checked(time, signal, least=2)
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def efficiency_pct(time, load_voltage, load_ohm, supply_powers):
    """Load power over the total supply power, in percent."""
    if load_ohm <= 0:
        raise MeasurementError("load resistance must be positive")
    load = mean_over_time(time, np.asarray(load_voltage, dtype=float) ** 2 / load_ohm)
    supply = sum(mean_over_time(time, power) for power in supply_powers)
    if supply <= 0:
        raise MeasurementError(f"total supply power is {supply:g} W, not positive")
    return 100.0 * load / supply


def switcher_share_pct(time, switcher_power, supply_powers):
    """Share of the supply power drawn through the switch arrays, in percent."""
    switcher = mean_over_time(time, switcher_power)
    supply = sum(mean_over_time(time, power) for power in supply_powers)
    if supply <= 0:
        raise MeasurementError(f"total supply power is {supply:g} W, not positive")
    return 100.0 * switcher / supply


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

def best_fit(time, reference, output, longest_delay, step):
    """Delay and gain that bring the reference nearest the output (rms).

    Returns (delay, gain, residual) with the residual on the uniform grid of
    the given step, over the part of the record that every trial delay covers.
    """
    grid, (reference, output) = uniform(time, [reference, output], step)
    shifts = int(round(longest_delay / step))
    if shifts < 0 or grid.size < 4 * (shifts + 1):
        raise MeasurementError("record too short for the delay search")
    target = output[shifts:]
    length = target.size

    # Every trial delay at once, by FFT: numpy's correlate and dot go through
    # BLAS, whose threads stall for minutes beside busy simulator processes.
    size = 1 << int(np.ceil(np.log2(reference.size + length)))
    spectrum = np.fft.rfft(reference, size) * np.conj(np.fft.rfft(target, size))
    cross = np.fft.irfft(spectrum, size)[:shifts + 1][::-1]
    running = np.concatenate([[0.0], np.cumsum(reference ** 2)])
    starts = shifts - np.arange(shifts + 1)
    energy = running[starts + length] - running[starts]
    if np.any(energy <= 0):
        raise MeasurementError("reference is zero")
    left = np.sum(target ** 2) - cross ** 2 / energy

    shift = int(np.argmin(left))
    if shift == shifts and shifts > 0:
        raise MeasurementError(f"best delay sits at the search limit of {longest_delay:g} s")
    delayed = reference[shifts - shift:shifts - shift + length]
    gain = float(cross[shift] / energy[shift])
    return shift * step, gain, target - gain * delayed


def tracking_error_mv(time, reference, output, longest_delay=200e-9, step=0.1e-9):
    """Rms output error after best-fit delay and gain, in mV."""
    _, _, residual = best_fit(time, reference, output, longest_delay, step)
    return 1e3 * float(np.sqrt(np.mean(residual ** 2)))


def ripple_mv(time, reference, output, longest_delay=200e-9, step=0.1e-9):
    """Peak-to-peak output deviation from the best fit, in mV."""
    _, _, residual = best_fit(time, reference, output, longest_delay, step)
    return 1e3 * float(residual.max() - residual.min())


def recovery_us(time, error, band, change, end, settled=0.1e-6):
    """Time from a change until the error stays within plus or minus band, in us.

    The error must lie within the band for the last settled seconds before
    end, else the output never came back and the record gives no figure.
    """
    if band <= 0 or not change < end - settled:
        raise MeasurementError("recovery needs a positive band and a window longer than its settling part")
    time, (error,) = checked(time, error)
    if change < time[0] or end > time[-1]:
        raise MeasurementError(f"window {change:g} to {end:g} s lies outside the record")
    keep = (time >= change) & (time <= end)
    outside = time[keep][np.abs(error[keep]) > band]
    if outside.size == 0:
        return 0.0
    if outside[-1] > end - settled:
        raise MeasurementError(f"the output is not back within {band:g} V by {end:g} s")
    return 1e6 * float(outside[-1] - change)


# ---------------------------------------------------------------------------
# Switch timing
# ---------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which a signal crosses a level in one direction, interpolated."""
    time, (signal,) = checked(time, signal, least=2)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def switching_frequency_mhz(time, pmos_current, threshold=5e-3, shortest_off=2e-9):
    """PMOS array turn-on events per microsecond, judged by its channel current.

    At a hard turn-off the channel current rings back above the threshold for
    a fraction of a nanosecond while LX leaves the supply, so a turn-on counts
    only after the array has been off for shortest_off, far shorter than any
    loop delay.
    """
    time, (pmos_current,) = checked(time, pmos_current)
    current = np.abs(pmos_current)
    ons = crossings(time, current, threshold, rising=True)
    offs = crossings(time, current, threshold, rising=False)
    counted = 0
    for on in ons:
        earlier = offs[offs < on]
        if earlier.size == 0 or on - earlier[-1] >= shortest_off:
            counted += 1
    if counted < 2:
        raise MeasurementError(f"the PMOS switch turned on {counted} times, too few to count")
    return 1e-6 * counted / (time[-1] - time[0])


def switch_states(time, pmos_current, nmos_current, threshold=5e-3):
    """Boolean arrays: PMOS array on, NMOS array on (channel current above threshold)."""
    if threshold <= 0:
        raise MeasurementError("the on threshold must be a positive current")
    time, (pmos_current, nmos_current) = checked(time, pmos_current, nmos_current)
    return np.abs(pmos_current) > threshold, np.abs(nmos_current) > threshold


def overlap_ns(time, pmos_current, nmos_current, threshold=5e-3, step=0.02e-9):
    """Total time both arrays conduct, in ns."""
    grid, (pmos_current, nmos_current) = uniform(time, [pmos_current, nmos_current], step)
    pmos_on, nmos_on = switch_states(grid, pmos_current, nmos_current, threshold)
    return 1e9 * step * float(np.count_nonzero(pmos_on & nmos_on))


def overlap_between_rails_ns(time, pmos_current, nmos_current, switch_node, high, low,
                             threshold=5e-3, step=0.02e-9):
    """Time both arrays conduct while the switch node lies between the rails, in ns."""
    grid, signals = uniform(time, [pmos_current, nmos_current, switch_node, high, low], step)
    pmos_current, nmos_current, switch_node, high, low = signals
    pmos_on, nmos_on = switch_states(grid, pmos_current, nmos_current, threshold)
    inside = (switch_node > low) & (switch_node < high)
    return 1e9 * step * float(np.count_nonzero(pmos_on & nmos_on & inside))


def through_current_ma(time, pmos_current, nmos_current, windows):
    """Largest current through both output devices at once, in mA.

    The currents are the devices' own drain currents as ngspice gives them,
    positive for both while the PMOS sources and the NMOS sinks, so the
    current from one rail to the other is the smaller of the two. Each window
    is a (start, stop) pair inside the record.
    """
    time, (pmos_current, nmos_current) = checked(time, pmos_current, nmos_current)
    if len(windows) == 0:
        raise MeasurementError("no window given for the through current")
    through = np.minimum(pmos_current, nmos_current)
    peaks = []
    for start, stop in windows:
        if start < time[0] or stop > time[-1] or stop <= start:
            raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record "
                                   f"({time[0]:g} to {time[-1]:g} s)")
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 2:
            raise MeasurementError(f"window {start:g} to {stop:g} s holds too few samples")
        peaks.append(through[keep].max())
    return 1e3 * float(max(peaks))


def dead_times_ns(time, pmos_current, nmos_current, threshold=5e-3):
    """Gaps from one array turning off to the other turning on, in ns.

    Returns two arrays: PMOS off to NMOS on, and NMOS off to PMOS on. A gap
    that ends with the same array turning on again is no dead time.
    """
    if threshold <= 0:
        raise MeasurementError("the on threshold must be a positive current")
    time, (pmos_current, nmos_current) = checked(time, pmos_current, nmos_current)
    pmos_current, nmos_current = np.abs(pmos_current), np.abs(nmos_current)
    events = []
    for when in crossings(time, pmos_current, threshold, rising=False):
        events.append((when, "p_off"))
    for when in crossings(time, pmos_current, threshold, rising=True):
        events.append((when, "p_on"))
    for when in crossings(time, nmos_current, threshold, rising=False):
        events.append((when, "n_off"))
    for when in crossings(time, nmos_current, threshold, rising=True):
        events.append((when, "n_on"))
    events.sort()
    high_side, low_side = [], []
    for (first, kind), (second, following) in zip(events, events[1:]):
        if kind == "p_off" and following == "n_on":
            high_side.append(second - first)
        elif kind == "n_off" and following == "p_on":
            low_side.append(second - first)
    return 1e9 * np.array(high_side), 1e9 * np.array(low_side)


def deadtime_min_ns(time, pmos_current, nmos_current, threshold=5e-3):
    """Shortest dead time over both edges, in ns."""
    high_side, low_side = dead_times_ns(time, pmos_current, nmos_current, threshold)
    gaps = np.concatenate([high_side, low_side])
    if gaps.size == 0:
        raise MeasurementError("no hand-over between the switches in the record")
    return float(gaps.min())


def diode_pct(time, switch_node, supply, margin=0.3):
    """Share of time that a body diode holds the switch node, in percent."""
    time, (switch_node,) = checked(time, switch_node)
    outside = (switch_node < -margin) | (switch_node > supply + margin)
    return 100.0 * mean_over_time(time, outside.astype(float))


# ---------------------------------------------------------------------------
# Supplies and stress
# ---------------------------------------------------------------------------

def ring_mv(time, supply, ground):
    """Peak-to-peak of an on-chip supply against its own ground, in mV."""
    time, (supply, ground) = checked(time, supply, ground)
    difference = supply - ground
    return 1e3 * float(difference.max() - difference.min())


def excursion_v(time, node, high, low=0.0):
    """How far a node goes above high or below low, in V (negative when inside).

    high and low are either numbers or signals of the record's length.
    """
    time, (node,) = checked(time, node)
    high = np.broadcast_to(np.asarray(high, dtype=float), node.shape)
    low = np.broadcast_to(np.asarray(low, dtype=float), node.shape)
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise MeasurementError("a rail holds NaN or infinite values")
    return float(max((node - high).max(), (low - node).max()))


def largest_difference_v(time, upper, lower):
    """Largest value of upper minus lower over the record, in V."""
    time, (upper, lower) = checked(time, upper, lower)
    return float((upper - lower).max())


def finite(value, name):
    """A figure, or an error when it is not a finite number."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return value
