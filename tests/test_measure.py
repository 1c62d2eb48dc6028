# -----------------------------------------------------------------------------
# test_measure.py  Known-answer and bad-record tests of the figures
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from akeso import measure
from akeso.measure import MeasurementError

SUPPLY = 5.0


# ---------------------------------------------------------------------------
# Signal makers
# ---------------------------------------------------------------------------

def envelope(step=0.1e-9, stop=2e-6):
    time = np.arange(0.0, stop, step)
    return time, 1.25 + 0.75 * np.sin(2 * math.pi * 1e6 * time)


def trapezoid(time, start, stop, peak, edge):
    """A pulse that ramps up over edge from start and down over edge from stop."""
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((stop - time) / edge + 1.0, 0.0, 1.0)
    return peak * np.minimum(rise, fall)


def current_pair(periods, high_gap, low_gap, on_time=60e-9, edge=20e-9, peak=0.1, step=0.05e-9):
    """PMOS and NMOS channel currents, PMOS first, NMOS negative as it sources the coil.

    Each gap runs from the start of one array's falling ramp to the start of
    the other's rising ramp. With a 20 ns ramp to 100 mA the 5 mA crossings
    lie 19 ns into a fall and 1 ns into a rise, so a dead time at 5 mA is the
    gap less 18 ns.
    """
    period = 2 * (on_time + edge) + high_gap + low_gap
    time = np.arange(0.0, periods * period, step)
    pmos = np.zeros_like(time)
    nmos = np.zeros_like(time)
    for k in range(periods):
        begin = k * period
        pmos += trapezoid(time, begin, begin + on_time + edge, peak, edge)
        start = begin + on_time + edge + high_gap
        nmos -= trapezoid(time, start, start + on_time + edge, peak, edge)
    return time, pmos, nmos


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def test_efficiency_known_answer():
    time = np.linspace(0, 1e-6, 101)
    vout = np.full_like(time, 2.5)
    # 0.25 W in the load, 0.4 W and 0.1 W from the two supplies
    value = measure.efficiency_pct(time, vout, 25.0, [np.full_like(time, 0.4), np.full_like(time, 0.1)])
    assert value == pytest.approx(50.0, rel=1e-9)


def test_efficiency_catches_squared_voltage():
    time = np.linspace(0, 1e-6, 101)
    vout = 2.5 + 1.5 * np.sin(2 * math.pi * 1e6 * time)
    load = np.mean((2.5 + 1.5 * np.sin(2 * math.pi * 1e6 * time[:-1])) ** 2) / 25.0
    value = measure.efficiency_pct(time, vout, 25.0, [np.full_like(time, load)])
    assert value == pytest.approx(100.0, rel=2e-3)


def test_switcher_share_orders():
    time = np.linspace(0, 1e-6, 101)
    core = np.full_like(time, 0.1)
    switcher = np.full_like(time, 0.3)
    assert measure.switcher_share_pct(time, switcher, [core, switcher]) == pytest.approx(75.0)
    assert measure.switcher_share_pct(time, core, [switcher, core]) == pytest.approx(25.0)


def test_power_rejects_zero_supply():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="not positive"):
        measure.efficiency_pct(time, np.ones_like(time), 25.0, [np.zeros_like(time)])


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

def test_tracking_error_removes_delay_and_gain():
    time, reference = envelope()
    output = 2.0 * (1.25 + 0.75 * np.sin(2 * math.pi * 1e6 * (time - 30e-9)))
    assert measure.tracking_error_mv(time, reference, output) < 0.5
    delay, gain, _ = measure.best_fit(time, reference, output, 200e-9, 0.1e-9)
    assert delay == pytest.approx(30e-9, abs=0.2e-9)
    assert gain == pytest.approx(2.0, rel=1e-3)


def test_tracking_error_of_known_ripple():
    time, reference = envelope()
    ripple = 0.040 * np.sin(2 * math.pi * 8e6 * time)
    output = 2.0 * reference + ripple
    # a 40 mV sine has 28.3 mV rms and 80 mV peak to peak
    assert measure.tracking_error_mv(time, reference, output) == pytest.approx(28.3, rel=0.03)
    assert measure.ripple_mv(time, reference, output) == pytest.approx(80.0, rel=0.06)


def test_tracking_error_catches_factor_of_two():
    time, reference = envelope()
    small = 2.0 * reference + 0.020 * np.sin(2 * math.pi * 8e6 * time)
    large = 2.0 * reference + 0.040 * np.sin(2 * math.pi * 8e6 * time)
    ratio = measure.tracking_error_mv(time, reference, large) / measure.tracking_error_mv(time, reference, small)
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_tracking_error_rejects_delay_beyond_search():
    time, reference = envelope()
    output = 2.0 * (1.25 + 0.75 * np.sin(2 * math.pi * 1e6 * (time - 300e-9)))
    with pytest.raises(MeasurementError, match="search limit"):
        measure.tracking_error_mv(time, reference, output, longest_delay=100e-9)


# ---------------------------------------------------------------------------
# Switch timing, judged by channel current
# ---------------------------------------------------------------------------

def test_switching_frequency_known_answer():
    time, pmos, nmos = current_pair(periods=20, high_gap=21e-9, low_gap=21e-9)
    period = 2 * (60e-9 + 20e-9) + 42e-9
    assert measure.switching_frequency_mhz(time, pmos) == pytest.approx(1e-6 / period, rel=0.06)


@pytest.mark.parametrize("high_gap, low_gap", [(21e-9, 25e-9), (25e-9, 21e-9)])
def test_deadtime_min_picks_shorter_edge_either_order(high_gap, low_gap):
    time, pmos, nmos = current_pair(periods=6, high_gap=high_gap, low_gap=low_gap)
    high_side, low_side = measure.dead_times_ns(time, pmos, nmos)
    assert np.median(high_side) == pytest.approx(1e9 * high_gap - 18.0, abs=0.1)
    assert np.median(low_side) == pytest.approx(1e9 * low_gap - 18.0, abs=0.1)
    assert measure.deadtime_min_ns(time, pmos, nmos) == pytest.approx(3.0, abs=0.1)
    assert measure.overlap_ns(time, pmos, nmos) == 0.0


def test_deadtime_threshold_is_five_milliamperes():
    # at 10 mA the same record would give 5 ns, at 2.5 mA 2 ns
    time, pmos, nmos = current_pair(periods=6, high_gap=21e-9, low_gap=21e-9)
    assert measure.deadtime_min_ns(time, pmos, nmos) == pytest.approx(3.0, abs=0.1)
    assert measure.deadtime_min_ns(time, 2 * pmos, 2 * nmos) == pytest.approx(2.0, abs=0.1)


def test_deadtime_not_swapped_between_edges():
    # the PMOS-off gap is the long one here
    time, pmos, nmos = current_pair(periods=6, high_gap=26e-9, low_gap=20e-9)
    high_side, low_side = measure.dead_times_ns(time, pmos, nmos)
    assert np.median(high_side) == pytest.approx(8.0, abs=0.1)
    assert np.median(low_side) == pytest.approx(2.0, abs=0.1)


def test_states_use_magnitude_of_either_sign():
    time = np.linspace(0, 1e-6, 101)
    pmos = np.full_like(time, -6e-3)
    nmos = np.full_like(time, 4e-3)
    pmos_on, nmos_on = measure.switch_states(time, pmos, nmos)
    assert pmos_on.all()
    assert not nmos_on.any()


def test_overlap_counts_shoot_through():
    # a 10 ns gap leaves both above 5 mA for 18 - 10 = 8 ns
    time, pmos, nmos = current_pair(periods=5, high_gap=10e-9, low_gap=60e-9)
    assert measure.overlap_ns(time, pmos, nmos) == pytest.approx(5 * 8.0, rel=0.02)


def test_overlap_ignores_leakage_under_threshold():
    time, pmos, nmos = current_pair(periods=5, high_gap=21e-9, low_gap=21e-9)
    leak = np.full_like(time, 4.5e-3)
    assert measure.overlap_ns(time, pmos + leak, nmos - leak) == 0.0


# ---------------------------------------------------------------------------
# Current through both output devices
# ---------------------------------------------------------------------------

def output_pair(time, pulses):
    """MP and MN drain currents, each pulse (start, MP current, MN current, width)."""
    pmos = np.zeros_like(time)
    nmos = np.zeros_like(time)
    for start, source, sink, width in pulses:
        inside = (time >= start) & (time < start + width)
        pmos[inside] += source
        nmos[inside] += sink
    return pmos, nmos


def test_through_current_known_answer():
    time = np.linspace(0, 4e-6, 40001)
    # 12 mA from VDD meets 7 mA into VSS: 7 mA flows through both
    pmos, nmos = output_pair(time, [(1.2e-6, 12e-3, 7e-3, 50e-9)])
    windows = [(0.0, 2e-6), (3e-6, 4e-6)]
    assert measure.through_current_ma(time, pmos, nmos, windows) == pytest.approx(7.0, rel=1e-9)


def test_through_current_needs_both_directions():
    time = np.linspace(0, 4e-6, 40001)
    pmos, nmos = output_pair(time, [(1.2e-6, 12e-3, 7e-3, 50e-9)])
    windows = [(0.0, 2e-6)]
    # a reversed current in either device is no shoot-through
    assert measure.through_current_ma(time, -pmos, nmos, windows) <= 0.0
    assert measure.through_current_ma(time, pmos, -nmos, windows) <= 0.0


@pytest.mark.parametrize("first, second", [(3e-3, 9e-3), (9e-3, 3e-3)])
def test_through_current_picks_worst_window(first, second):
    time = np.linspace(0, 4e-6, 40001)
    pmos, nmos = output_pair(time, [(1.0e-6, 20e-3, first, 30e-9),
                                    (3.2e-6, second, 20e-3, 30e-9)])
    windows = [(0.0, 2e-6), (3e-6, 4e-6)]
    assert measure.through_current_ma(time, pmos, nmos, windows) == pytest.approx(9.0, rel=1e-9)
    # a pulse outside every window is not counted
    assert measure.through_current_ma(time, pmos, nmos, [(2e-6, 3e-6)]) == pytest.approx(0.0)


def test_through_current_rejects_bad_records():
    time = np.linspace(0, 4e-6, 4001)
    pmos, nmos = output_pair(time, [(1.0e-6, 20e-3, 9e-3, 30e-9)])
    windows = [(0.0, 2e-6)]
    broken = nmos.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.through_current_ma(time, pmos, broken, windows)
    with pytest.raises(MeasurementError):
        measure.through_current_ma(time, pmos, nmos[:-1], windows)
    with pytest.raises(MeasurementError):
        measure.through_current_ma(time, pmos, nmos, [])
    with pytest.raises(MeasurementError):
        measure.through_current_ma(time, pmos, nmos, [(3e-6, 5e-6)])
    with pytest.raises(MeasurementError):
        measure.through_current_ma(time[::-1], pmos, nmos, windows)


def test_deadtime_needs_a_hand_over():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="no hand-over"):
        measure.deadtime_min_ns(time, np.full_like(time, 0.1), np.zeros_like(time))


def test_threshold_must_be_positive():
    time, pmos, nmos = current_pair(periods=3, high_gap=21e-9, low_gap=21e-9)
    with pytest.raises(MeasurementError, match="positive"):
        measure.overlap_ns(time, pmos, nmos, threshold=0.0)


# ---------------------------------------------------------------------------
# Supplies and stress
# ---------------------------------------------------------------------------

def test_ring_against_own_ground():
    time = np.linspace(0, 1e-6, 100001)
    ground = 0.05 * np.sin(2 * math.pi * 20e6 * time)
    supply = 5.0 + ground + 0.1 * np.sin(2 * math.pi * 200e6 * time)
    # the common ground bounce cancels, the 0.1 V ring gives 200 mV peak to peak
    assert measure.ring_mv(time, supply, ground) == pytest.approx(200.0, rel=0.01)


@pytest.mark.parametrize("top, bottom, expected", [(5.8, -0.3, 0.8), (5.2, -0.6, 0.6)])
def test_excursion_takes_the_worse_side(top, bottom, expected):
    time = np.linspace(0, 1e-6, 1001)
    node = np.where(time < 0.5e-6, top, bottom)
    assert measure.excursion_v(time, node, SUPPLY, 0.0) == pytest.approx(expected)


def test_excursion_against_moving_rails():
    time = np.linspace(0, 1e-6, 1001)
    rail = np.full_like(time, SUPPLY)
    rail[500:] = 5.4
    node = np.full_like(time, 5.6)
    assert measure.excursion_v(time, node, rail, np.zeros_like(time)) == pytest.approx(0.6)
    assert measure.excursion_v(time, node, SUPPLY) == pytest.approx(0.6)


def test_gate_source_sign():
    time = np.linspace(0, 1e-6, 1001)
    pvdd = np.full_like(time, 5.5)
    gate = np.where(time < 0.5e-6, -0.2, 5.5)
    assert measure.largest_difference_v(time, pvdd, gate) == pytest.approx(5.7)
    assert measure.largest_difference_v(time, gate, pvdd) == pytest.approx(0.0)


def test_stress_rejects_garbled_rail():
    time = np.linspace(0, 1e-6, 101)
    rail = np.full_like(time, SUPPLY)
    rail[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.excursion_v(time, np.zeros_like(time), rail)
    with pytest.raises(MeasurementError, match="samples against"):
        measure.ring_mv(time, rail[:50], rail[:50])


def test_diode_share_both_sides():
    time = np.linspace(0, 1e-6, 10001)
    node = np.where(time < 0.1e-6, -0.7, 2.5)
    node = np.where(time > 0.95e-6, SUPPLY + 0.7, node)
    assert measure.diode_pct(time, node, SUPPLY) == pytest.approx(15.0, abs=0.1)


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------

def test_missing_record():
    with pytest.raises(MeasurementError, match="samples"):
        measure.diode_pct([], [], SUPPLY)


def test_truncated_signal():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="samples against"):
        measure.diode_pct(time, np.zeros(60), SUPPLY)


def test_time_not_rising():
    time = np.linspace(0, 1e-6, 100)
    time[50] = time[49]
    with pytest.raises(MeasurementError, match="rise"):
        measure.diode_pct(time, np.zeros(100), SUPPLY)


def test_nan_in_signal():
    time, reference = envelope()
    output = 2.0 * reference
    output[1000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.tracking_error_mv(time, reference, output)


def test_never_switching():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError, match="too few"):
        measure.switching_frequency_mhz(time, np.full_like(time, 0.1))


def test_window_outside_record():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="outside"):
        measure.window(time, [np.zeros(100)], 0.5e-6, 2e-6)


# ---------------------------------------------------------------------------
# Mode changes
# ---------------------------------------------------------------------------

def test_overlap_between_rails_only():
    time, pmos, nmos = current_pair(periods=5, high_gap=10e-9, low_gap=60e-9)
    high = np.full_like(time, SUPPLY)
    low = np.zeros_like(time)
    inside = np.full_like(time, 2.5)
    outside = np.full_like(time, -0.7)
    assert measure.overlap_between_rails_ns(time, pmos, nmos, inside, high, low) == pytest.approx(40.0, rel=0.02)
    assert measure.overlap_between_rails_ns(time, pmos, nmos, outside, high, low) == 0.0


def test_recovery_known_answer():
    time = np.linspace(0, 3e-6, 30001)
    # a 0.6 V step at 1 us that decays with 0.2 us: under 0.1 V after 0.2 ln 6 = 0.358 us
    error = np.where(time < 1e-6, 0.0, 0.6 * np.exp(-(time - 1e-6) / 0.2e-6))
    assert measure.recovery_us(time, error, 0.1, 1e-6, 3e-6) == pytest.approx(0.358, abs=0.002)
    assert measure.recovery_us(time, -error, 0.1, 1e-6, 3e-6) == pytest.approx(0.358, abs=0.002)
    assert measure.recovery_us(time, error, 0.05, 1e-6, 3e-6) == pytest.approx(0.497, abs=0.002)


def test_recovery_fails_when_never_back():
    time = np.linspace(0, 3e-6, 3001)
    error = np.where(time < 1e-6, 0.0, 0.3)
    with pytest.raises(MeasurementError, match="not back"):
        measure.recovery_us(time, error, 0.1, 1e-6, 3e-6)


def test_recovery_rejects_bad_window():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasurementError):
        measure.recovery_us(time, np.zeros_like(time), 0.1, 2e-6, 4e-6)
    with pytest.raises(MeasurementError):
        measure.recovery_us(time, np.zeros_like(time), 0.0, 1e-6, 2e-6)


def test_switching_frequency_skips_the_turn_off_ring():
    step = 0.01e-9
    time = np.arange(0, 1e-6, step)
    phase = np.mod(time, 100e-9)
    clean = np.where(phase < 40e-9, 0.1, 0.0)
    # a ring back above 5 mA 0.1 ns after each turn-off
    ringing = np.where((phase > 40.1e-9) & (phase < 40.3e-9), 0.01, clean)
    # the first pulse is on from the record's start, so nine turn-ons
    assert measure.switching_frequency_mhz(time, clean) == pytest.approx(9.0, rel=1e-3)
    assert measure.switching_frequency_mhz(time, ringing) == pytest.approx(9.0, rel=1e-3)
    assert measure.switching_frequency_mhz(time, ringing, shortest_off=0.0) == pytest.approx(19.0, rel=1e-3)
