# -----------------------------------------------------------------------------
# test_blocks.py  Figures of the block simulations on known records
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from akeso import blocks, ngspice
from akeso.blocks import PMOS_ARRAY, NMOS_ARRAY
from akeso.measure import MeasurementError


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def sense_of(current):
    """A sense curve steepest at idle, falling throughout."""
    return -0.05 * np.arcsinh(current / 1e-3)


def curve():
    current = np.linspace(-0.15, 0.15, 301)
    return current, sense_of(current)


def trip_record(trips, step=2e-9):
    """The slow sweep with ideal comparators at the given trips."""
    hs_on, hs_off, ls_on, ls_off = trips
    points = blocks.sweep_points()
    time = np.arange(0, points[-1][0], step)
    sense = np.interp(time, [t for t, _ in points], [v for _, v in points])
    hs_release = np.empty_like(time)
    ls_request = np.empty_like(time)
    released, requested = False, False
    for k, level in enumerate(sense):
        if level > hs_off:
            released = True
        elif level < hs_on:
            released = False
        if level > ls_on:
            requested = True
        elif level < ls_off:
            requested = False
        hs_release[k] = 1.0 if released else -1.0
        ls_request[k] = 1.0 if requested else -1.0
    return {"time": time, "sense": sense, "hs_release": hs_release, "ls_request": ls_request}


# ---------------------------------------------------------------------------
# Linear stage
# ---------------------------------------------------------------------------

def test_sense_curve_joins_and_orders_the_sweeps():
    first = {"current": np.array([0.15, 0.1, 0.05]), "sense": sense_of(np.array([0.15, 0.1, 0.05]))}
    second = {"current": np.linspace(0.0, -0.15, 31), "sense": sense_of(np.linspace(0.0, -0.15, 31))}
    current, sense = blocks.sense_curve([first, second])
    assert np.all(np.diff(current) > 0)
    assert current[0] == pytest.approx(-0.15) and current[-1] == pytest.approx(0.15)
    assert np.all(np.diff(sense) < 0)


def test_sense_curve_that_turns_back_is_refused():
    current = np.linspace(-0.15, 0.15, 31)
    sense = sense_of(current)
    sense[12] = sense[10]
    with pytest.raises(MeasurementError, match="does not fall"):
        blocks.sense_curve([{"current": current, "sense": sense}])


def test_sense_curve_short_of_the_span_is_refused():
    current = np.linspace(-0.05, 0.15, 41)
    with pytest.raises(MeasurementError, match="covers"):
        blocks.sense_curve([{"current": current, "sense": sense_of(current)}])


def test_sense_shifts_against_vout():
    current = np.linspace(-0.15, 0.15, 61)
    middle = (current, sense_of(current))
    near = np.linspace(-0.02, 0.02, 41)
    low = (near, sense_of(near) + 0.010)
    high = (near, sense_of(near) - 0.005)
    vout, grid, shifts = blocks.sense_shifts(middle, [low, high], (0.5, 2.0))
    assert vout == (1.0, 2.5, 4.0)
    assert min(grid) >= -0.018 and max(grid) <= 0.018 and len(grid) >= 5
    rows = np.array(shifts).reshape(3, len(grid))
    assert rows[0] == pytest.approx(np.full(len(grid), 0.010))
    assert rows[1] == pytest.approx(np.zeros(len(grid)))
    assert rows[2] == pytest.approx(np.full(len(grid), -0.005))


def test_sense_shifts_in_either_order_of_the_sides():
    current = np.linspace(-0.15, 0.15, 61)
    near = np.linspace(-0.02, 0.02, 41)
    low = (near, sense_of(near) + 0.010)
    high = (near, sense_of(near) - 0.005)
    forward = blocks.sense_shifts((current, sense_of(current)), [low, high], (0.5, 2.0))
    backward = blocks.sense_shifts((current, sense_of(current)), [high, low], (2.0, 0.5))
    assert forward == backward


def test_sense_shifts_of_a_short_side_curve_are_refused():
    current = np.linspace(-0.15, 0.15, 61)
    short = np.linspace(-0.01, 0.02, 31)
    with pytest.raises(MeasurementError, match="covers"):
        blocks.sense_shifts((current, sense_of(current)), [(short, sense_of(short))], (0.5,))


def test_linear_deck_sweeps_both_envelope_ends(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(name, str(tmp_path / name))
    deck = blocks.linear_deck(9, 5.0)
    lines = deck.splitlines()
    assert "alter vref_s dc = 0.5" in lines and "alter vref_s dc = 2" in lines
    assert lines.index("alter vref_s dc = 1.25") > lines.index("alter vref_s dc = 2")
    assert lines.index("alter vref_s dc = 1.25") < next(
        index for index, line in enumerate(lines) if line.startswith("ac "))
    for side in range(2):
        for index in range(len(blocks.SIDE_PIECES)):
            assert any(f"side{side}_{index}.dat" in line for line in lines)


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(3, 9, 121)
    gain = 1.8 / np.sqrt(1 + (frequency / 15e6) ** 2)
    assert blocks.bandwidth_hz({"frequency": frequency, "gain": gain}) == pytest.approx(15e6, rel=0.01)


def test_bandwidth_that_never_falls_is_refused():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(MeasurementError, match="never falls"):
        blocks.bandwidth_hz({"frequency": frequency, "gain": np.full(frequency.size, 2.0)})


def test_output_impedance_fit_returns_r_and_l():
    frequency = np.logspace(6, math.log10(20e6), 14)
    table = {"frequency": frequency, "resistance": np.full(frequency.size, 0.4),
             "reactance": 2 * math.pi * frequency * 230e-9}
    resistance, inductance, pole, residual = blocks.output_impedance(table)
    assert resistance == pytest.approx(0.4, rel=1e-3)
    assert inductance == pytest.approx(230e-9, rel=1e-3)
    assert pole < 1e-12
    assert residual < 1e-3


def test_output_impedance_fit_recovers_its_pole():
    frequency = np.array(blocks.IMPEDANCE_FREQUENCIES)
    impedance = blocks.impedance_model(frequency, 0.1, 236e-9, 1.7e-9)
    table = {"frequency": frequency, "resistance": impedance.real, "reactance": impedance.imag}
    resistance, inductance, pole, residual = blocks.output_impedance(table)
    assert resistance == pytest.approx(0.1, rel=1e-3)
    assert inductance == pytest.approx(236e-9, rel=1e-4)
    assert pole == pytest.approx(1.7e-9, rel=1e-3)
    assert residual < 1e-4


def test_output_impedance_fit_of_the_measured_points():
    frequency = np.array(blocks.IMPEDANCE_FREQUENCIES)
    resistance = np.array([0.112, 0.164, 0.532, 1.835, 6.344])
    inductance = np.array([236.4, 236.3, 235.7, 233.5, 223.7]) * 1e-9
    table = {"frequency": frequency, "resistance": resistance,
             "reactance": 2 * math.pi * frequency * inductance}
    fitted, _, pole, residual = blocks.output_impedance(table)
    assert 0.05 < fitted < 0.15
    assert 1.5e-9 < pole < 2.0e-9
    assert residual < 0.01


def test_output_impedance_that_fits_poorly_is_refused():
    frequency = np.array(blocks.IMPEDANCE_FREQUENCIES)
    # a capacitive point among inductive ones
    reactance = 2 * math.pi * frequency * 236e-9
    reactance[2] = -reactance[2]
    table = {"frequency": frequency, "resistance": np.full(5, 0.1), "reactance": reactance}
    with pytest.raises(MeasurementError, match="misses the output impedance"):
        blocks.output_impedance(table)


def test_impedance_table_sorts_by_current():
    frequency = np.array(blocks.IMPEDANCE_FREQUENCIES)
    tables = []
    for current in blocks.IMPEDANCE_CURRENTS:
        impedance = blocks.impedance_model(frequency, 0.02, 236e-9 / (1 + 40 * abs(current)), 0.5e-9)
        tables.append({"frequency": frequency, "resistance": impedance.real,
                       "reactance": impedance.imag})
    currents, inductances, poles = blocks.impedance_table((0.1, 236e-9, 1.8e-9), tables)
    assert currents == tuple(sorted(blocks.IMPEDANCE_CURRENTS + (0.0,)))
    assert inductances[currents.index(0.0)] == 236e-9
    assert inductances[0] == pytest.approx(236e-9 / 1.8, rel=1e-3)
    assert poles[-1] == pytest.approx(0.5e-9, rel=1e-3)
    with pytest.raises(MeasurementError, match="impedance tables"):
        blocks.impedance_table((0.1, 236e-9, 1.8e-9), tables[1:])


def test_output_impedance_needs_its_fitting_frequencies():
    frequency = np.logspace(6, 7, 11)
    table = {"frequency": frequency, "resistance": np.ones(11), "reactance": np.ones(11)}
    with pytest.raises(MeasurementError, match="no impedance point"):
        blocks.output_impedance(table)


def test_sense_lag_of_a_delayed_curve():
    ramp = blocks.lag_ramp(5.0)
    time = np.arange(0, ramp[-1][0], 0.1e-9)
    pushed = np.interp(time, [t for t, _ in ramp], [v for _, v in ramp])
    current = blocks.LAG_SWING - pushed
    lag = 3e-9
    sense = sense_of(np.interp(time - lag, time, current))
    table = {"time": time, "current": current + pushed, "sense": sense}
    lags = blocks.sense_lag_s(table, curve(), ramp)
    assert lags == pytest.approx([lag, lag], abs=0.1e-9)


def test_noise_from_the_log():
    log = "\n".join(["onoise_total = 1.0e-08",
                     "onoise_total.m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5 = 2.0e-09",
                     "onoise_total.m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5.id = -1.0e-09",
                     "onoise_total_r.xdut.xr.rbody = 3.0e-09",
                     "onoise_total.m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5 = -1.0e-12"])
    vrms, negative = blocks.noise_vrms(log)
    assert vrms == pytest.approx(1e-4)
    assert negative == pytest.approx(-1e-12)


def test_noise_with_a_large_negative_device_is_refused():
    log = "onoise_total = 1.0e-08\nonoise_total.m.x3.msky130_fd_pr__nfet_g5v0d10v5 = -5.0e-10\n"
    with pytest.raises(MeasurementError, match="negative"):
        blocks.noise_vrms(log)


def test_noise_missing_from_the_log_is_refused():
    with pytest.raises(MeasurementError):
        blocks.noise_vrms("no noise here\n")


# ---------------------------------------------------------------------------
# Comparators
# ---------------------------------------------------------------------------

def test_trip_levels_of_ideal_comparators():
    trips = (-0.006, 0.005, 0.042, 0.028)
    levels = blocks.trip_levels(trip_record(trips))
    assert levels == pytest.approx(trips, abs=0.2e-3)


def test_trip_that_never_comes_is_refused():
    record = trip_record((-0.006, 0.005, 0.042, 0.028))
    record["ls_request"] = np.full(record["time"].size, -1.0)
    with pytest.raises(MeasurementError, match="ls_request"):
        blocks.trip_levels(record)


def test_step_points_cross_every_trip_each_way():
    trips = (-0.006, 0.005, 0.042, 0.028)
    points, current_points = blocks.step_points(curve(), trips, 5.0)
    time = np.array([t for t, _ in points])
    sense = np.array([v for _, v in points])
    assert np.all(np.diff(time) > 0)
    turn = current_points[2][0]
    rising, falling = sense[time <= turn], sense[time >= turn]
    assert np.all(np.diff(rising) >= 0) and np.all(np.diff(falling) <= 0)
    assert rising[0] < min(trips) and rising[-1] > max(trips)
    # the stage's current falls at the PMOS phase's coil slope
    slope = (current_points[1][1] - current_points[2][1]) / (current_points[2][0] - current_points[1][0])
    assert slope == pytest.approx(2.5 / blocks.COIL_H)


def delayed_currents(trips, delay, array):
    points, current_points = blocks.step_points(curve(), trips, 5.0)
    time = np.arange(0, points[-1][0], 0.1e-9)
    sense = np.interp(time, [t for t, _ in points], [v for _, v in points])
    hs_on, hs_off, ls_on, ls_off = trips
    turn = current_points[2][0]
    rising = time < turn
    pmos = np.where(rising, sense < hs_off, sense < hs_on).astype(float)
    nmos = np.where(rising, sense > ls_on, sense > ls_off).astype(float)
    shift = int(round(delay / 0.1e-9))
    pmos = 0.1 * np.concatenate([np.full(shift, pmos[0]), pmos[:-shift]])
    nmos = 0.1 * np.concatenate([np.full(shift, nmos[0]), nmos[:-shift]])
    table = {"time": time, "sense": sense, PMOS_ARRAY: pmos, NMOS_ARRAY: -nmos}
    return table, current_points


@pytest.mark.parametrize("array", ["pmos", "nmos"])
def test_switch_delays_from_each_trip(array):
    trips = (-0.006, 0.005, 0.042, 0.028)
    table, current_points = delayed_currents(trips, 12e-9, array)
    delays = blocks.switch_delays(table, trips, current_points, array)
    assert sorted(delays) == sorted(f"{array}_{edge}_delay_s" for edge in ("on", "off"))
    for value in delays.values():
        assert value == pytest.approx(12e-9, abs=0.3e-9)


def test_switch_that_never_turns_is_refused():
    trips = (-0.006, 0.005, 0.042, 0.028)
    table, current_points = delayed_currents(trips, 12e-9, "pmos")
    table[PMOS_ARRAY] = np.full(table["time"].size, 0.1)
    with pytest.raises(MeasurementError, match="never crossed"):
        blocks.switch_delays(table, trips, current_points, "pmos")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_pins_carry_the_code():
    lines = blocks.pins(9, True).splitlines()
    assert "vtrim0  trim0_s 0 {vdd}" in lines
    assert "vtrim1  trim1_s 0 0" in lines
    assert "vtrim3  trim3_s 0 {vdd}" in lines
    assert any(line.startswith("vswen") and line.endswith("{vdd}") for line in lines)


def test_printed_reads_the_last_value():
    log = "ron_p_ohm = 1.0\nother = 2\nron_p_ohm = 8.1e-01\n"
    assert blocks.printed(log, "ron_p_ohm") == pytest.approx(0.81)
    with pytest.raises(MeasurementError):
        blocks.printed(log, "ron_n_ohm")


def test_lx_rise_from_the_diode():
    time = np.arange(0, 200e-9, 0.05e-9)
    lx = np.where(time < 100e-9, 4.9, -0.8)
    lx = np.where(time > 150e-9, -0.8 + 5.7 * np.clip((time - 150e-9) / 2e-9, 0, 1), lx)
    current_points = [(0, 0), (0, 0), (120e-9, 0)]
    assert blocks.lx_rise_s({"time": time, "v(lx)": lx}, current_points) == pytest.approx(1.6e-9, rel=0.02)


def test_run_repeats_a_time_step_stop_once_with_gear(monkeypatch, tmp_path):
    decks = []

    def stopping(deck, folder, name, failures):
        decks.append(deck)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise ngspice.SimulationError("ngspice exited 1 on step.sp")
        return "log"

    monkeypatch.setattr(ngspice, "run", stopping)
    assert blocks.run("title\n.control\ntran 1n 10n\n.endc\n", tmp_path, "step") == "log"
    assert ".option method=gear\n.control" in decks[1]


def test_run_fails_on_a_second_stop_or_another_error(monkeypatch, tmp_path):
    def always(deck, folder, name, failures):
        (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise ngspice.SimulationError("ngspice exited 1 on step.sp")

    monkeypatch.setattr(ngspice, "run", always)
    with pytest.raises(ngspice.SimulationError):
        blocks.run("title\n.control\n.endc\n", tmp_path, "step")

    def singular(deck, folder, name, failures):
        (folder / f"{name}.log").write_text("singular matrix\n")
        raise ngspice.SimulationError("ngspice reported 'singular matrix' on step.sp")

    monkeypatch.setattr(ngspice, "run", singular)
    with pytest.raises(ngspice.SimulationError):
        blocks.run("title\n.control\n.endc\n", tmp_path, "step")


def stop_and_last_breakpoint(deck):
    """The stop of a deck's last tran line, and the last time of its pwl source."""
    source = next(line for line in deck.splitlines() if "pwl(" in line and "vsense" in line)
    times = source[source.index("pwl(") + 4:source.rindex(")")].split()[0::2]
    tran = [line for line in deck.splitlines() if line.startswith("tran ")][-1]
    return tran.split()[2], times[-1]


@pytest.mark.parametrize("kind", ["sweep", "step"])
def test_deck_stops_exactly_on_its_last_breakpoint(kind, monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(name, str(tmp_path / name))
    gates = (4.07, 0.76)
    if kind == "sweep":
        deck = blocks.sweep_deck(9, gates)
    else:
        points, _ = blocks.step_points(curve(), (-0.006, 0.005, 0.042, 0.028), 5.5)
        deck = blocks.step_deck(9, gates, points, "pmos")
    stop, last = stop_and_last_breakpoint(deck)
    assert stop == last
