#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py  Block simulations, the model, and the transistor run
# -----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import sys
import time

from akeso import blocks, measure, model, ngspice, tracking
from akeso.trim import TrimError

RECORD_FREQUENCIES = (1e6, 2e6, 5e6, 10e6, 20e6)
# The transistor run counts PMOS turn-ons over 2 us, so its switching
# frequency moves in 0.5 MHz steps. The model counts over 10 us.
MODEL_MEASURED = 10e-6
WIDEST_FREQUENCY = 20e6
TRACKING_LIMIT_MV = 60.0
ARRAYS = ("pmos", "nmos")

SENSE_COLUMNS = ["current", "sense", "v(xdut.xcore.vgpq)", "v(xdut.xcore.vgnq)"]
TRIP_COLUMNS = ["time", "sense", "hs_release", "ls_request"]
STEP_COLUMNS = ["time", "sense", blocks.PMOS_ARRAY, blocks.NMOS_ARRAY, "v(lx)"]


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class Clock:
    """Run time of each part, for the log."""

    def __init__(self):
        self.seconds = {}

    def timed(self, name, function, *arguments):
        start = time.monotonic()
        result = function(*arguments)
        self.seconds[name] = time.monotonic() - start
        log(f"{name} took {self.seconds[name]:.0f} s")
        return result


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

def switches(folder):
    """The switches bench's own deck, with the corner and cells in front of it."""
    text = (ngspice.project_root() / "benches" / "switches.sp").read_text()
    title, body = text.split("\n", 1)
    deck = f"{title}\n{ngspice.preamble()}\n{body}"
    output = blocks.run(deck, folder / "switches", "switches")
    return {
        "pmos_ron_ohm": blocks.printed(output, "ron_p_ohm"),
        "nmos_ron_ohm": blocks.printed(output, "ron_n_ohm"),
        "lx_capacitance_f": 1e-12 * blocks.printed(output, "lx_cap_pf"),
        "drive_energy_j": 1e-9 * blocks.printed(output, "drive_energy_nj"),
        "diode_drop_v": blocks.printed(output, "diode_v"),
        "switch_edge_s": blocks.checked_figure(1e-9 * blocks.printed(output, "gate_edge_ns"),
                                               "switch edge", 0, 10e-9),
    }


def linear_stage(folder, code, supply):
    where = folder / "linear"
    blocks.run(blocks.linear_deck(code, supply), where, "linear")
    tables = [ngspice.read_table(where / f"sense_{index}.dat", SENSE_COLUMNS)
              for index in range(len(blocks.SWEEP_PIECES))]
    curve = blocks.sense_curve(tables)
    impedance = ngspice.read_table(where / "impedance.dat",
                                   ["frequency", "resistance", "reactance"])
    resistance, inductance, pole, residual = blocks.output_impedance(impedance)
    log(f"output impedance {resistance:.3f} ohm + sL / (1 + s tau), L {1e9 * inductance:.1f} nH, "
        f"tau {1e9 * pole:.2f} ns, {100 * residual:.2f} % rms from the points")
    away = [ngspice.read_table(where / f"impedance_{index}.dat", ["frequency", "resistance", "reactance"])
            for index in range(len(blocks.IMPEDANCE_CURRENTS))]
    currents, inductances, poles = blocks.impedance_table((resistance, inductance, pole), away)
    log("output inductance against stage current: " + ", ".join(
        f"{1e9 * value:.0f} nH at {1e3 * current:g} mA" for current, value in zip(currents, inductances)))
    lags = blocks.sense_lag_s(ngspice.read_table(where / "lag.dat", ["time", "current", "sense"]),
                              curve, blocks.lag_ramp(supply))
    values = {
        "sense_current_a": tuple(float(value) for value in curve[0]),
        "sense_voltage_v": tuple(float(value) for value in curve[1]),
        "sense_lag_s": blocks.checked_figure(sum(lags) / len(lags), "sense lag", 0, 100e-9),
        "bandwidth_hz": blocks.checked_figure(blocks.bandwidth_hz(
            ngspice.read_table(where / "closed.dat", ["frequency", "gain"])), "bandwidth", 1e5),
        "output_resistance_ohm": blocks.checked_figure(resistance, "output resistance", 0),
        "output_inductance_h": blocks.checked_figure(inductance, "output inductance", 0),
        "output_pole_s": blocks.checked_figure(pole, "output impedance pole", 0),
        "impedance_current_a": currents,
        "impedance_inductance_h": inductances,
        "impedance_pole_s": poles,
    }
    extra = {"sense_lag_falling_ns": 1e9 * lags[0], "sense_lag_rising_ns": 1e9 * lags[1],
             "output_impedance_fit_residual_pct": 100 * residual}
    for frequency, real, imaginary in blocks.impedance_points(impedance):
        megahertz = f"{frequency / 1e6:.0f}mhz"
        extra[f"output_resistance_{megahertz}_ohm"] = real
        extra[f"output_inductance_{megahertz}_nh"] = 1e9 * imaginary / (2 * math.pi * frequency)
    sides = [[ngspice.read_table(where / f"side{side}_{index}.dat", SENSE_COLUMNS)
              for index in range(len(blocks.SIDE_PIECES))]
             for side in range(len(blocks.SIDE_REFERENCES))]
    vout, grid, shifts = blocks.sense_shifts(
        curve, [blocks.sense_curve(tables, blocks.SIDE_SPAN) for tables in sides])
    values.update({"sense_vout_v": vout, "sense_shift_current_a": grid, "sense_shift_v": shifts})
    for row, volts in enumerate(vout):
        near = shifts[row * len(grid):(row + 1) * len(grid)]
        extra[f"sense_shift_{volts:g}v_max_mv"] = 1e3 * max(abs(value) for value in near)
    side_gates = [blocks.quiescent_gates(tables) for tables in sides]
    return values, extra, curve, blocks.quiescent_gates(tables), side_gates


def noise(folder, code, supply):
    output = blocks.run(blocks.noise_deck(code, supply), folder / "noise", "noise")
    vrms, negative = blocks.noise_vrms(output)
    return {"noise_vrms": vrms}, {"noise_negative_v2": negative}


def quiescent(folder, code):
    output = blocks.run(blocks.quiescent_deck(code), folder / "quiescent", "quiescent")
    return {"quiescent_a": blocks.checked_figure(blocks.printed(output, "quiescent_a"),
                                                 "quiescent current", 0)}


def trip_shifts(folder, code, trips, side_gates):
    """The four trips at VOUT 1 and 4 V less those at mid-envelope, rows in rising VOUT."""
    rows = {2 * blocks.REFERENCE: (0.0, 0.0, 0.0, 0.0)}
    for reference, gates in zip(blocks.SIDE_REFERENCES, side_gates):
        where = folder / f"trips_{2 * reference:g}v"
        blocks.run(blocks.sweep_deck(code, gates, 2 * reference), where, "sweep")
        side = blocks.trip_levels(ngspice.read_table(where / "trips.dat", TRIP_COLUMNS))
        rows[2 * reference] = tuple(level - middle for level, middle in zip(side, trips))
    return tuple(value for volts in sorted(rows) for value in rows[volts])


def comparators(folder, code, gates, curve, supply, side_gates):
    where = folder / "comparators"
    blocks.run(blocks.sweep_deck(code, gates), where, "sweep")
    trips = blocks.trip_levels(ngspice.read_table(where / "trips.dat", TRIP_COLUMNS))
    values = dict(zip(["hs_on_v", "hs_off_v", "ls_on_v", "ls_off_v"], trips))
    values["trip_shift_v"] = trip_shifts(where, code, trips, side_gates)
    extra = {}
    levels = sorted([2 * blocks.REFERENCE] + [2 * value for value in blocks.SIDE_REFERENCES])
    for row, volts in enumerate(levels):
        for index, name in enumerate(("hs_on", "hs_off", "ls_on", "ls_off")):
            extra[f"trip_shift_{name}_{volts:g}v_mv"] = 1e3 * values["trip_shift_v"][4 * row + index]
    points, current_points = blocks.step_points(curve, trips, supply)
    for array in ARRAYS:
        blocks.run(blocks.step_deck(code, gates, points, array), where / array, "step")
        table = ngspice.read_table(where / array / "delays.dat", STEP_COLUMNS)
        for name, value in blocks.switch_delays(table, trips, current_points, array).items():
            values[name] = blocks.checked_figure(value, name, 0, 200e-9)
        if array == "pmos":
            extra["lx_rise_ns"] = 1e9 * blocks.lx_rise_s(table, current_points)
    return values, extra


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def predictions(parameters):
    """The model on the tracking bench's envelope, the OFDM envelope and the frequency record."""
    time_points, vref = model.sine(tracking.FREQUENCY, tracking.SETTLE, MODEL_MEASURED)
    sine = model.predict(parameters, time_points, vref, tracking.SETTLE, MODEL_MEASURED)
    ofdm = model.ofdm(parameters)
    record = model.frequency_record(parameters, RECORD_FREQUENCIES)
    need = model.bandwidth_needed(parameters, WIDEST_FREQUENCY, TRACKING_LIMIT_MV)
    return sine, ofdm, record, need


def parameter_figures(parameters):
    figures = {}
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, tuple):
            for index, point in enumerate(value):
                figures[f"model_{field.name}_{index:02d}"] = point
        else:
            figures[f"model_{field.name}"] = value
    return figures


def main():
    folder = ngspice.run_folder()
    supply = ngspice.supply_volts()
    blocks_folder = folder / "blocks"
    clock = Clock()

    # At most two ngspice runs at once: the trim search beside the switches,
    # then the whole macro beside the block simulations that need the code.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        trim = pool.submit(clock.timed, "trim", tracking.trim_at_27c, folder, supply)
        switch_run = pool.submit(clock.timed, "switches", switches, blocks_folder)
        values = switch_run.result()
        code = trim.result()
        log(f"trim code {code}")
        track = pool.submit(clock.timed, "track", tracking.simulate, code, folder)

        linear_values, extra, curve, gates, side_gates = clock.timed(
            "linear", linear_stage, blocks_folder, code, supply)
        values.update(linear_values)
        noise_values, noise_extra = clock.timed("noise", noise, blocks_folder, code, supply)
        values.update(noise_values)
        extra.update(noise_extra)
        values.update(clock.timed("quiescent", quiescent, blocks_folder, code))
        comparator_values, comparator_extra = clock.timed(
            "comparators", comparators, blocks_folder, code, gates, curve, supply, side_gates)
        values.update(comparator_values)
        extra.update(comparator_extra)

        parameters = model.Parameters(supply_v=supply, **values)
        sine, ofdm, record, need = clock.timed("model", predictions, parameters)
        transient = track.result()
        transistors = tracking.figures(transient, supply)

    results = parameter_figures(parameters)
    results["code"] = code
    results["quiescent_gate_p_v"], results["quiescent_gate_n_v"] = gates
    results.update(extra)
    results.update({
        "model_efficiency_pct": sine.efficiency_pct,
        "transistor_efficiency_pct": transistors["efficiency_pct"],
        "efficiency_error_pt": abs(sine.efficiency_pct - transistors["efficiency_pct"]),
        "model_fsw_mhz": sine.fsw_mhz,
        "transistor_fsw_mhz": transistors["fsw_mhz"],
        "transistor_fsw_step_mhz": 1e-6 / tracking.MEASURED,
        "model_tracking_error_mv": sine.tracking_error_mv,
        "transistor_tracking_error_mv": transistors["tracking_error_mv"],
        "model_ripple_mv": sine.ripple_mv,
        "transistor_ripple_mv": transistors["ripple_mv"],
        "model_switcher_share_pct": sine.switcher_share_pct,
        "transistor_switcher_share_pct": transistors["switcher_share_pct"],
        "model_diode_pct": sine.diode_pct,
        "transistor_diode_pct": transistors["diode_pct"],
        "ofdm_efficiency_pct": ofdm.efficiency_pct,
        "ofdm_tracking_error_mv": ofdm.tracking_error_mv,
    })
    for name, value in sine.losses.items():
        results[f"model_loss_{name}_mw"] = value
    for point in record:
        megahertz = f"{point.frequency_hz / 1e6:g}mhz"
        results[f"model_efficiency_{megahertz}_pct"] = point.efficiency_pct
        results[f"model_tracking_error_{megahertz}_mv"] = point.tracking_error_mv
    results["bandwidth_needed_20mhz_mhz"] = need.bandwidth_hz / 1e6
    results["bandwidth_needed_20mhz_met"] = int(need.met)

    for name, value in results.items():
        print(f"{name} = {measure.finite(float(value), name):.6g}")
    log("run times " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in clock.seconds.items()))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError, TrimError,
            model.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
