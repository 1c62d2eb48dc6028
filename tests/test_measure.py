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


def gate_pair(periods, high_gap, low_gap, on_time=60e-9, edge=0.5e-9, step=0.05e-9):
    """PMOS and NMOS gate waves with the given dead times (s), PMOS first."""
    period = 2 * on_time + high_gap + low_gap
    time = np.arange(0.0, periods * period, step)
    phase = np.mod(time, period)
    pmos_on = phase < on_time
    nmos_on = (phase >= on_time + high_gap) & (phase < 2 * on_time + high_gap)
    pmos_gate = np.where(pmos_on, 0.0, SUPPLY)
    nmos_gate = np.where(nmos_on, SUPPLY, 0.0)
    kernel = np.ones(max(1, int(edge / step))) / max(1, int(edge / step))
    return time, np.convolve(pmos_gate, kernel, "same"), np.convolve(nmos_gate, kernel, "same")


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
# Switch timing
# ---------------------------------------------------------------------------

def test_switching_frequency_known_answer():
    time, pmos, nmos = gate_pair(periods=20, high_gap=5e-9, low_gap=5e-9)
    period = 2 * 60e-9 + 10e-9
    assert measure.switching_frequency_mhz(time, pmos, SUPPLY) == pytest.approx(1e-6 / period, rel=0.06)


@pytest.mark.parametrize("high_gap, low_gap", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_deadtime_min_picks_shorter_edge_either_order(high_gap, low_gap):
    time, pmos, nmos = gate_pair(periods=10, high_gap=high_gap, low_gap=low_gap)
    high_side, low_side = measure.dead_times_ns(time, pmos, nmos, SUPPLY)
    assert np.median(high_side) == pytest.approx(1e9 * high_gap, abs=0.6)
    assert np.median(low_side) == pytest.approx(1e9 * low_gap, abs=0.6)
    assert measure.deadtime_min_ns(time, pmos, nmos, SUPPLY) == pytest.approx(3.0, abs=0.6)
    assert measure.overlap_ns(time, pmos, nmos, SUPPLY) == 0.0


def test_deadtime_not_swapped_between_edges():
    # the PMOS-off gap is the long one here; swapping the edges would report 2 ns on the high side
    time, pmos, nmos = gate_pair(periods=10, high_gap=8e-9, low_gap=2e-9)
    high_side, low_side = measure.dead_times_ns(time, pmos, nmos, SUPPLY)
    assert np.median(high_side) > np.median(low_side)


def test_overlap_counts_shoot_through():
    time, pmos, nmos = gate_pair(periods=10, high_gap=-2e-9, low_gap=6e-9, edge=0.05e-9)
    # 2 ns of overlap in every one of the ten periods
    assert measure.overlap_ns(time, pmos, nmos, SUPPLY) == pytest.approx(20.0, rel=0.1)


def test_deadtime_needs_a_hand_over():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="no hand-over"):
        measure.deadtime_min_ns(time, np.full_like(time, SUPPLY), np.zeros_like(time), SUPPLY)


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
        measure.switching_frequency_mhz(time, np.full_like(time, SUPPLY), SUPPLY)


def test_window_outside_record():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="outside"):
        measure.window(time, [np.zeros(100)], 0.5e-6, 2e-6)
