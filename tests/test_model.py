# -----------------------------------------------------------------------------
# test_model.py  Known answers of the modulator model and its envelopes
# -----------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest

from akeso import envelope, model
from akeso.model import ParameterError

CASES = pathlib.Path(__file__).parent / "cases"
TYPICAL = CASES / "model_tt.json"

# linear sense curve of 10 mV per mA, falling as the stage sources
SENSE_SLOPE = 10.0


# ---------------------------------------------------------------------------
# Parameter sets and records
# ---------------------------------------------------------------------------

def typical(**changes):
    return dataclasses.replace(model.read_parameters(TYPICAL), **changes)


def ideal(**changes):
    """A lossless switcher with an ideal linear stage and synchronous NMOS array."""
    values = dict(
        supply_v=5.0, pmos_ron_ohm=0.0, nmos_ron_ohm=0.0, lx_capacitance_f=0.0,
        drive_energy_j=0.0, diode_drop_v=0.0,
        hs_on_v=-0.001, hs_off_v=0.001, ls_on_v=0.0011, ls_off_v=-0.0009,
        pmos_on_delay_s=5e-9, pmos_off_delay_s=5e-9, nmos_on_delay_s=5e-9, nmos_off_delay_s=5e-9,
        sense_current_a=(-1.0, 1.0), sense_voltage_v=(SENSE_SLOPE, -SENSE_SLOPE),
        sense_lag_s=0.0, bandwidth_hz=1e12, output_resistance_ohm=0.0, output_inductance_h=0.0,
        noise_vrms=0.0, quiescent_a=0.0, coil_ohm=0.0, bond_h=0.0, switch_edge_s=0.0)
    values.update(changes)
    return model.Parameters(**values)


def no_nmos(parameters):
    """The same, with the NMOS array never asked on: its body diode takes the off phase."""
    return dataclasses.replace(parameters, ls_on_v=100.0, ls_off_v=99.0)


def steady(parameters, vout, settle=1e-6, measured=2e-6, step=model.STEP):
    """Prediction on a constant VREF that sets VOUT."""
    time = np.arange(int(round((settle + measured) / step)) + 1) * step
    vref = np.full_like(time, vout / parameters.gain)
    return model.predict(parameters, time, vref, settle, measured, step)


def duty(parameters, vout):
    """Share of time the PMOS array is on, from the volt-second balance of the coil."""
    current = vout / parameters.load_ohm
    high = parameters.supply_v - current * parameters.pmos_ron_ohm
    low = -current * parameters.nmos_ron_ohm
    return (vout + current * parameters.coil_ohm - low) / (high - low)


def sine_run(parameters, frequency=1e6):
    time, vref = model.sine(frequency)
    return model.predict(parameters, time, vref, model.SETTLE, model.MEASURED)


# ---------------------------------------------------------------------------
# Energy balance
# ---------------------------------------------------------------------------

def test_lossless_switcher_passes_its_input_power():
    # The linear stage still absorbs the ripple current, so the efficiency
    # stays under 100 %; the switcher's own input and output power must match.
    parameters = ideal()
    prediction = sine_run(parameters)
    waveform = prediction.waveform
    first, last = model.window(waveform, model.SETTLE, model.MEASURED)
    span = slice(first, last)
    coil = waveform.coil
    supply = parameters.supply_v * model.pvdd_current(parameters, waveform)[span]
    delivered = waveform.vout[span] * coil[span]
    stored = parameters.coil_h * coil[span] * (coil[first + 1:last + 1] - coil[span]) / waveform.step
    assert np.sum(supply) == pytest.approx(np.sum(delivered + stored), rel=1e-9)

    for name, value in prediction.losses.items():
        if name != "linear_stage":
            assert value == 0.0, name
    assert prediction.efficiency_pct == pytest.approx(
        100 * prediction.load_mw / (prediction.load_mw + prediction.losses["linear_stage"]), rel=1e-12)


def test_losses_sum_to_supply_less_load():
    prediction = sine_run(typical())
    assert sum(prediction.losses.values()) == pytest.approx(
        prediction.supply_mw - prediction.load_mw, rel=1e-12)
    assert prediction.efficiency_pct == pytest.approx(
        100 * prediction.load_mw / prediction.supply_mw, rel=1e-12)
    figures = prediction.figures()
    assert figures["loss_linear_stage_mw"] == prediction.losses["linear_stage"]
    assert figures["efficiency_pct"] == prediction.efficiency_pct


def test_supply_currents_agree_with_loss_sum():
    prediction = sine_run(typical())
    # the supply also fills the coil's inductance
    assert prediction.supply_from_currents_mw == pytest.approx(
        prediction.supply_mw + prediction.stored_mw, rel=1e-9)


def test_negative_coil_current_returns_to_supply():
    # At light load the coil current reverses while the NMOS array is on, and
    # its body diode on the PMOS side lifts LX above the supply after the turn-off.
    parameters = typical(load_ohm=1000.0)
    prediction = steady(parameters, 2.5)
    waveform = prediction.waveform
    assert waveform.coil.min() < 0
    assert waveform.lx.max() == pytest.approx(5.0 + parameters.diode_drop_v)
    assert prediction.supply_from_currents_mw == pytest.approx(
        prediction.supply_mw + prediction.stored_mw, rel=1e-9)


# ---------------------------------------------------------------------------
# Loss terms against their equations
# ---------------------------------------------------------------------------

def test_conduction_follows_duty_cycle():
    # Short delays keep the coil's mean on the load current and its ripple small.
    parameters = ideal(pmos_ron_ohm=0.8, nmos_ron_ohm=0.47, pmos_on_delay_s=0.5e-9,
                       pmos_off_delay_s=0.5e-9, nmos_on_delay_s=0.5e-9, nmos_off_delay_s=0.5e-9)
    vout = 1.5
    prediction = steady(parameters, vout)
    current = vout / parameters.load_ohm
    share = duty(parameters, vout)
    expected = share * current ** 2 * 0.8 + (1 - share) * current ** 2 * 0.47
    assert prediction.losses["conduction"] == pytest.approx(1e3 * expected, rel=0.02)


def test_doubled_ron_doubles_conduction():
    # on a sine the drop of the doubled Ron also slows the coil where the switcher saturates
    single = steady(typical(), 2.5)
    double = steady(typical(pmos_ron_ohm=1.6, nmos_ron_ohm=0.94), 2.5)
    assert double.losses["conduction"] == pytest.approx(2 * single.losses["conduction"], rel=0.02)


def test_body_diode_carries_off_phase():
    parameters = no_nmos(ideal(diode_drop_v=0.7))
    vout = 1.5
    prediction = steady(parameters, vout)
    share = (vout + 0.7) / (5.0 + 0.7)
    expected = (1 - share) * 0.7 * vout / parameters.load_ohm
    assert prediction.losses["body_diode"] == pytest.approx(1e3 * expected, rel=0.02)
    assert prediction.diode_pct == pytest.approx(100 * (1 - share), rel=0.02)


def test_hard_edge_charges_switch_node():
    # every PMOS turn-on lifts LX from the NMOS body diode to the supply
    parameters = no_nmos(ideal(diode_drop_v=0.7, lx_capacitance_f=20e-12))
    prediction = steady(parameters, 2.5)
    per_edge = 0.5 * 20e-12 * (5.0 + 0.7) ** 2
    assert prediction.losses["switch_node"] == pytest.approx(
        1e3 * per_edge * 1e6 * prediction.fsw_mhz, rel=1e-6)


def test_crossover_at_hard_turn_on_only_with_large_capacitance():
    # The PMOS array turns on 1 ns after its trip, near the load current, and
    # off 30 ns after its trip, 16 mA above it.
    edge = 2e-9
    vout = 2.5
    valley = vout / 25.0 - 0.001 / SENSE_SLOPE - vout / 4.7e-6 * 1e-9
    peak = vout / 25.0 + 0.001 / SENSE_SLOPE + (5.0 - vout) / 4.7e-6 * 30e-9
    slow = dict(diode_drop_v=0.7, switch_edge_s=edge, pmos_on_delay_s=1e-9, pmos_off_delay_s=30e-9)

    # without capacitance both PMOS edges overlap V I t / 2
    bare = steady(no_nmos(ideal(**slow)), vout)
    expected = (5.0 + 0.7) * (valley + peak) * edge / 2 * 1e6 * bare.fsw_mhz
    assert bare.losses["crossover"] == pytest.approx(1e3 * expected, rel=0.02)

    # a large switch node capacitance holds LX while the PMOS array turns off
    snubbed = steady(no_nmos(ideal(lx_capacitance_f=1e-9, **slow)), vout)
    expected = (5.0 + 0.7) * valley * edge / 2 * 1e6 * snubbed.fsw_mhz
    assert snubbed.losses["crossover"] == pytest.approx(1e3 * expected, rel=0.02)


def test_gate_drive_per_cycle():
    parameters = ideal(drive_energy_j=1e-9)
    prediction = steady(parameters, 2.5, measured=4e-6)
    assert prediction.losses["gate_drive"] == pytest.approx(1e-9 * 1e6 * prediction.fsw_mhz * 1e3, rel=0.03)


def test_quiescent_and_coil():
    parameters = ideal(quiescent_a=2e-3, coil_ohm=1.0)
    prediction = steady(parameters, 2.5)
    assert prediction.losses["quiescent"] == pytest.approx(10.0, rel=1e-12)
    assert prediction.losses["coil"] == pytest.approx(1e3 * 0.1 ** 2, rel=0.01)


def test_linear_stage_sources_whole_load():
    # HS never trips, so the coil current dies and MP carries the load
    parameters = ideal(hs_on_v=-100.0, hs_off_v=-99.0, ls_on_v=100.0, ls_off_v=99.0)
    prediction = steady(parameters, 2.5)
    assert prediction.losses["linear_stage"] == pytest.approx(1e3 * (5.0 - 2.5) * 0.1, rel=1e-6)
    assert prediction.fsw_mhz == 0.0


def test_linear_stage_sinks_excess_coil_current():
    # PMOS array held on: MN sinks the coil current beyond the load
    parameters = ideal(hs_on_v=100.0, hs_off_v=101.0, ls_on_v=200.0, ls_off_v=199.0,
                       pmos_ron_ohm=0.8, coil_ohm=1.0)
    prediction = steady(parameters, 2.5, settle=30e-6, step=1e-9)
    coil = (5.0 - 2.5) / (0.8 + 1.0)
    assert prediction.losses["linear_stage"] == pytest.approx(1e3 * (coil - 0.1) * 2.5, rel=1e-3)


# ---------------------------------------------------------------------------
# Loop timing
# ---------------------------------------------------------------------------

def test_delay_raises_ripple_as_eq_4_12():
    # Ripple current from the trips and from the coil slope over each delay,
    # and the switching frequency of the second dissertation's eq. 4.12 with
    # that ripple current in place of 2h/Rsense.
    vout = 1.5
    rise = (5.0 - vout) / 4.7e-6
    fall = vout / 4.7e-6
    load = vout / 25.0
    trips = 0.001 / SENSE_SLOPE
    for on_delay, off_delay in ((10e-9, 30e-9), (30e-9, 10e-9)):
        parameters = no_nmos(ideal(pmos_on_delay_s=on_delay, pmos_off_delay_s=off_delay))
        prediction = steady(parameters, vout)
        first, last = model.window(prediction.waveform, 1e-6, 2e-6)
        coil = prediction.waveform.coil[first:last]
        assert coil.max() - load == pytest.approx(trips + rise * off_delay, rel=0.05)
        assert load - coil.min() == pytest.approx(trips + fall * on_delay, rel=0.05)
        ripple = 2 * trips + rise * off_delay + fall * on_delay
        share = vout / 5.0
        expected = 5.0 * share * (1 - share) / (4.7e-6 * ripple)
        assert prediction.fsw_mhz == pytest.approx(1e-6 * expected, rel=0.2)


def test_interlock_keeps_arrays_apart():
    # LS asks for the NMOS array before HS releases the PMOS array, and holds
    # it long after HS asks for the PMOS array again
    parameters = typical(ls_on_v=0.0, ls_off_v=-0.3)
    prediction = sine_run(parameters)
    waveform = prediction.waveform
    assert np.any(waveform.pmos) and np.any(waveform.nmos)
    assert not np.any(waveform.pmos & waveform.nmos)


def test_short_request_is_lost_in_slow_turn_on():
    delay = model.TransportDelay(on_steps=10, off_steps=2)
    delay.request(0, True)
    delay.request(3, False)
    assert not any(delay.at(index) for index in range(20))
    delay.request(20, True)
    assert not delay.at(29) and delay.at(30)


# ---------------------------------------------------------------------------
# Tracking and noise
# ---------------------------------------------------------------------------

def test_noise_adds_in_quadrature():
    quiet = sine_run(typical(noise_vrms=0.0))
    noisy = sine_run(typical(noise_vrms=30e-3))
    assert noisy.waveform_error_mv == pytest.approx(quiet.waveform_error_mv, rel=1e-12)
    assert noisy.tracking_error_mv == pytest.approx(math.hypot(quiet.waveform_error_mv, 30.0), rel=1e-12)


def test_ideal_stage_tracks_within_ripple():
    prediction = sine_run(ideal())
    assert prediction.tracking_error_mv < 1.0


def linear_only(**changes):
    """The ideal set with the switcher never switching, so the stage carries the load."""
    return ideal(hs_on_v=-100.0, hs_off_v=-99.0, ls_on_v=100.0, ls_off_v=99.0, **changes)


def swing_and_mean(prediction):
    first, last = model.window(prediction.waveform, model.SETTLE, model.MEASURED)
    vout = prediction.waveform.vout[first:last]
    return 0.5 * (vout.max() - vout.min()), vout.mean()


def test_closed_loop_bandwidth_is_first_order():
    amplitude, mean = swing_and_mean(sine_run(linear_only(bandwidth_hz=1e6)))
    assert amplitude == pytest.approx(1.5 / math.sqrt(2), rel=0.01)
    assert mean == pytest.approx(2.5, rel=1e-3)


def test_output_impedance_drops_vout():
    # VOUT = gain VREF - (R + j omega L) VOUT / R_load
    amplitude, mean = swing_and_mean(sine_run(linear_only(output_resistance_ohm=1.0,
                                                          output_inductance_h=1e-6)))
    assert mean == pytest.approx(2.5 / (1 + 1 / 25), rel=1e-3)
    assert amplitude == pytest.approx(1.5 / abs(1 + (1 + 2j * math.pi * 1e6 * 1e-6) / 25), rel=0.01)


def test_output_impedance_step_response():
    # a current step I into R + sL / (1 + s tau) gives R I + (L I / tau) exp(-t / tau)
    step, resistance, inductance, pole, current = 0.1e-9, 0.1, 236e-9, 1.7e-9, 0.02
    impedance = model.OutputImpedance(resistance, inductance, pole, step)
    drop = []
    for _ in range(400):
        drop.append(impedance.voltage(current))
        impedance.advance(current)
    drop = np.array(drop)
    time = step * np.arange(drop.size)
    exact = resistance * current + inductance * current / pole * np.exp(-time / pole)
    peak = inductance * current / pole
    assert np.max(np.abs(drop - exact)) < 0.06 * peak
    assert step * np.sum(drop - resistance * current) == pytest.approx(inductance * current, rel=1e-6)
    assert drop[-1] == pytest.approx(resistance * current, rel=1e-6)


def test_output_impedance_without_pole_is_r_plus_sl():
    step = 0.1e-9
    impedance = model.OutputImpedance(1.0, 1e-6, 0.0, step)
    impedance.advance(0.01)
    assert impedance.voltage(0.02) == pytest.approx(0.02 + 1e-6 * 0.01 / step)


def test_output_pole_lowers_the_drop_at_high_frequency():
    # VOUT = gain VREF - Z VOUT / R_load with Z = sL / (1 + s tau)
    omega = 2 * math.pi * 1e6
    impedance = 1j * omega * 1e-6 / (1 + 1j * omega * 50e-9)
    amplitude, mean = swing_and_mean(sine_run(linear_only(output_inductance_h=1e-6,
                                                          output_pole_s=50e-9)))
    assert mean == pytest.approx(2.5, rel=1e-3)
    assert amplitude == pytest.approx(1.5 / abs(1 + impedance / 25), rel=0.01)


def test_output_impedance_follows_its_table():
    step = 0.1e-9
    table = ((-0.01, 0.0, 0.01), (50e-9, 200e-9, 100e-9), (0.0, 1e-9, 0.5e-9))
    impedance = model.OutputImpedance(0.1, 200e-9, 1e-9, step, table)
    assert impedance.series == pytest.approx(0.1 + 200e-9 / (1e-9 + step))
    impedance.advance(0.005)
    assert impedance.gain == pytest.approx(150e-9 / (0.75e-9 + step))
    impedance.advance(0.05)
    assert impedance.gain == pytest.approx(100e-9 / (0.5e-9 + step))
    impedance.advance(-0.05)
    assert impedance.gain == pytest.approx(50e-9 / step)
    assert impedance.memory == 0.0


def test_output_impedance_table_is_checked():
    with pytest.raises(ParameterError, match="equal in number"):
        model.check(typical(impedance_current_a=(0.0, 0.01), impedance_inductance_h=(1e-7,),
                            impedance_pole_s=(0.0, 0.0)))
    with pytest.raises(ParameterError, match="must rise"):
        model.check(typical(impedance_current_a=(0.01, 0.0), impedance_inductance_h=(1e-7, 1e-7),
                            impedance_pole_s=(0.0, 0.0)))
    with pytest.raises(ParameterError, match="positive inductances"):
        model.check(typical(impedance_current_a=(0.0, 0.01), impedance_inductance_h=(1e-7, 0.0),
                            impedance_pole_s=(0.0, 0.0)))


def test_bandwidth_scaling():
    parameters = typical()
    wider = model.with_bandwidth(parameters, 4 * parameters.bandwidth_hz)
    assert wider.output_inductance_h == pytest.approx(parameters.output_inductance_h / 4)
    assert wider.sense_lag_s == pytest.approx(parameters.sense_lag_s / 4)
    poled = model.with_bandwidth(typical(output_pole_s=2e-9, impedance_current_a=(0.0, 0.01),
                                         impedance_inductance_h=(2e-7, 1e-7),
                                         impedance_pole_s=(2e-9, 1e-9)),
                                 4 * parameters.bandwidth_hz)
    assert poled.output_pole_s == pytest.approx(0.5e-9)
    assert poled.impedance_inductance_h == pytest.approx((5e-8, 2.5e-8))
    assert poled.impedance_pole_s == pytest.approx((0.5e-9, 0.25e-9))


def test_bandwidth_never_met_returns_bound():
    need = model.bandwidth_needed(typical(), 20e6, limit_mv=0.1, highest=1e9)
    assert not need.met
    assert need.bandwidth_hz == 1e9
    assert need.tracking_error_mv > 0.1


# ---------------------------------------------------------------------------
# Bad parameters
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"pmos_ron_ohm": -0.8},
    {"nmos_on_delay_s": float("nan")},
    {"supply_v": 0.0},
    {"hs_on_v": 0.01, "hs_off_v": -0.01},
    {"sense_voltage_v": (1.0, 0.5, 0.6, -1.0), "sense_current_a": (-0.1, -0.01, 0.01, 0.1)},
    {"sense_voltage_v": (1.0, -1.0, 1.5), "sense_current_a": (-0.1, 0.1, 0.0)},
    {"sense_voltage_v": (-1.0, 1.0), "sense_current_a": (-0.1, 0.1)},
    {"sense_voltage_v": (1.0,), "sense_current_a": (0.0,)},
    {"sense_voltage_v": (1.0, float("nan")), "sense_current_a": (-0.1, 0.1)},
    {"sense_vout_v": (1.0, 4.0), "sense_shift_current_a": (-0.01, 0.01),
     "sense_shift_v": (0.0, 0.0, 0.0), "trip_shift_v": (0.0,) * 8},
    {"sense_vout_v": (4.0, 1.0), "sense_shift_current_a": (-0.01, 0.01),
     "sense_shift_v": (0.0,) * 4, "trip_shift_v": (0.0,) * 8},
    {"sense_vout_v": (1.0, 4.0), "sense_shift_current_a": (-0.01, 0.01),
     "sense_shift_v": (0.0, float("nan"), 0.0, 0.0), "trip_shift_v": (0.0,) * 8},
    {"sense_vout_v": (1.0, 4.0), "sense_shift_current_a": (-0.01, 0.01),
     "sense_shift_v": (0.0,) * 4, "trip_shift_v": (0.0,) * 7},
    {"sense_vout_v": (1.0, 4.0), "sense_shift_current_a": (-0.01, 0.01),
     "sense_shift_v": (0.0,) * 4, "trip_shift_v": (0.0, 0.0, 0.0, 0.0, 0.05, 0.0, 0.0, 0.0)},
])
def test_garbled_parameters_raise(changes):
    with pytest.raises(ParameterError):
        sine_run(typical(**changes))


# ---------------------------------------------------------------------------
# S and the trips against VOUT
# ---------------------------------------------------------------------------

def shifted(**changes):
    values = dict(sense_vout_v=(1.0, 4.0), sense_shift_current_a=(-0.01, 0.01),
                  sense_shift_v=(0.0, 0.02, 0.03, 0.05),
                  trip_shift_v=(0.0, 0.0, 0.0, 0.0, 0.004, 0.006, -0.002, -0.008))
    values.update(changes)
    return ideal(hs_on_v=-0.01, hs_off_v=0.01, ls_on_v=0.05, ls_off_v=0.03, **values)


def test_vout_shift_interpolates_between_rows_and_currents():
    shift = model.VoutShift(model.check(shifted()))
    assert shift.sense_shift(2.5, 0.0) == pytest.approx(0.025)
    assert shift.sense_shift(1.0, -0.01) == pytest.approx(0.0)
    assert shift.sense_shift(4.0, 0.01) == pytest.approx(0.05)
    assert shift.trip_shifts(2.5) == pytest.approx([0.002, 0.003, -0.001, -0.004])


def test_vout_shift_holds_its_end_rows_and_currents():
    shift = model.VoutShift(model.check(shifted()))
    assert shift.sense_shift(0.2, -1.0) == pytest.approx(0.0)
    assert shift.sense_shift(5.0, 1.0) == pytest.approx(0.05)
    assert shift.sense_shift(5.0, -1.0) == pytest.approx(0.03)
    assert shift.trip_shifts(6.0) == pytest.approx([0.004, 0.006, -0.002, -0.008])


def test_no_vout_table_leaves_the_loop_unchanged():
    assert not model.VoutShift(ideal())
    flat = shifted(sense_shift_v=(0.0,) * 4, trip_shift_v=(0.0,) * 8)
    plain = ideal(hs_on_v=-0.01, hs_off_v=0.01, ls_on_v=0.05, ls_off_v=0.03)
    assert steady(flat, 2.5).fsw_mhz == pytest.approx(steady(plain, 2.5).fsw_mhz)


def test_a_shift_of_s_moves_the_switching():
    # S raised by 20 mV everywhere acts as every trip lowered by 20 mV
    plain = ideal(hs_on_v=-0.01, hs_off_v=0.01, ls_on_v=0.05, ls_off_v=0.03)
    raised = shifted(sense_shift_v=(0.02,) * 4, trip_shift_v=(0.0,) * 8)
    lowered = shifted(sense_shift_v=(0.0,) * 4, trip_shift_v=(-0.02,) * 8)
    assert steady(raised, 2.5).fsw_mhz == pytest.approx(steady(lowered, 2.5).fsw_mhz)
    assert steady(raised, 2.5).fsw_mhz != pytest.approx(steady(plain, 2.5).fsw_mhz)


def test_switcher_rest_power_is_its_own_loss():
    base = steady(ideal(), 2.5)
    rested = steady(ideal(switcher_rest_w=0.002), 2.5)
    assert rested.losses["switcher_rest"] == pytest.approx(2.0)
    assert base.losses["switcher_rest"] == 0.0
    assert rested.supply_mw - base.supply_mw == pytest.approx(2.0, rel=1e-6)
    assert rested.supply_from_currents_mw - base.supply_from_currents_mw == pytest.approx(2.0,
                                                                                        rel=1e-6)


def test_parameter_file_names_every_field_and_source(tmp_path):
    entries = json.loads(TYPICAL.read_text())
    assert set(entries) == {field.name for field in dataclasses.fields(model.Parameters)}
    assert all(entry["source"] for entry in entries.values())

    entries["pmos_resistance"] = {"value": 1.0, "source": "nowhere"}
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(entries))
    with pytest.raises(ParameterError):
        model.read_parameters(garbled)


# ---------------------------------------------------------------------------
# OFDM envelope
# ---------------------------------------------------------------------------

def test_ofdm_peak_to_average():
    assert envelope.par_db(envelope.magnitude(0.1e-9)) == pytest.approx(7.7, abs=0.1)


def test_ofdm_maps_onto_vref_range():
    time, vref = envelope.ofdm()
    assert vref.max() == pytest.approx(2.0, abs=1e-12)
    assert vref.min() >= 0.5
    assert time[-1] == pytest.approx(envelope.SETTLE + envelope.MEASURED, rel=1e-9)
    lead = int(round(envelope.SETTLE / 0.1e-9))
    assert np.array_equal(vref[:lead], vref[-lead - 1:-1])


def test_ofdm_fixed_seed():
    first = envelope.magnitude(1e-9)
    again = envelope.magnitude(1e-9)
    other = envelope.magnitude(1e-9, seed=envelope.SEED + 1)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_par_known_answer():
    # a sine magnitude: peak power twice its mean
    assert envelope.par_db(np.sin(np.linspace(0, 2 * math.pi, 100001))) == pytest.approx(
        10 * math.log10(2), abs=1e-3)
