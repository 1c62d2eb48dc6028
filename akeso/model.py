# -----------------------------------------------------------------------------
# model.py  Behavioural model of the modulator's errors and losses
# -----------------------------------------------------------------------------

import bisect
import dataclasses
import json
import math
import numbers
from collections import deque
from dataclasses import dataclass

import numpy as np

from . import measure

STEP = 0.1e-9
SETTLE = 1e-6
MEASURED = 2e-6
LONGEST_DELAY = 200e-9


class ParameterError(ValueError):
    """A parameter set that the model cannot run on."""


# ---------------------------------------------------------------------------
# Parameters from the block simulations
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Figures of the blocks at one corner, in SI units.

    Linear-stage current is positive when the stage sources into VOUT. S is
    (VGP - VGPQ) + (VGN - VGNQ) and falls as the stage sources more.
    """

    supply_v: float

    # switch arrays and driver
    pmos_ron_ohm: float
    nmos_ron_ohm: float
    lx_capacitance_f: float
    drive_energy_j: float          # from the supplies per on/off cycle of both arrays
    diode_drop_v: float            # body diode at 100 mA

    # comparator trips on S, after the trim
    hs_on_v: float                 # S falling: PMOS array asked on
    hs_off_v: float                # S rising: PMOS array released
    ls_on_v: float                 # S rising: NMOS array asked on
    ls_off_v: float                # S falling: NMOS array released

    # S crossing to the array's channel current crossing 5 mA
    pmos_on_delay_s: float
    pmos_off_delay_s: float
    nmos_on_delay_s: float
    nmos_off_delay_s: float

    # linear stage
    sense_current_a: tuple         # DC sweep of the output current
    sense_voltage_v: tuple         # S at those currents
    sense_lag_s: float             # S behind a step of output current
    bandwidth_hz: float            # closed loop, gain 2
    output_resistance_ohm: float   # closed-loop output impedance fitted as R + sL / (1 + s tau)
    output_inductance_h: float
    noise_vrms: float              # output noise from .noise over the stated band
    quiescent_a: float             # supply current at idle, switcher idle

    # application
    load_ohm: float = 25.0
    coil_h: float = 4.7e-6
    coil_ohm: float = 1.0
    gain: float = 2.0
    bond_h: float = 0.5e-9         # two wires on PVDD, the same on PGND

    # channel current rise and fall at a switch edge
    switch_edge_s: float = 1.5e-9

    # pole of the output impedance's inductive part, 0 for a plain R + sL
    output_pole_s: float = 0.0

    # L and tau against the stage's current, empty to keep the figures above
    impedance_current_a: tuple = ()
    impedance_inductance_h: tuple = ()
    impedance_pole_s: tuple = ()

    # S and the four trips at other VOUT, as shifts from the figures above
    # (rows in rising VOUT, one of them zero); empty to keep those figures
    sense_vout_v: tuple = ()
    sense_shift_current_a: tuple = ()
    sense_shift_v: tuple = ()      # row by row, one row a VOUT
    trip_shift_v: tuple = ()       # hs_on, hs_off, ls_on, ls_off shifts, one row a VOUT

    # supply power of the driver and arrays with SWEN high at rest, beyond
    # what the quiescent current already holds
    switcher_rest_w: float = 0.0


TABLES = ("sense_current_a", "sense_voltage_v", "impedance_current_a", "impedance_inductance_h",
          "impedance_pole_s", "sense_vout_v", "sense_shift_current_a", "sense_shift_v",
          "trip_shift_v")
SCALARS = [field.name for field in dataclasses.fields(Parameters) if field.name not in TABLES]
POSITIVE = ("supply_v", "bandwidth_hz", "load_ohm", "coil_h", "gain")


def check(parameters):
    """The same parameters, or a ParameterError naming the first bad field."""
    for name in SCALARS:
        value = getattr(parameters, name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ParameterError(f"{name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}, not a finite number")
    for name in POSITIVE:
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"{name} must be positive, not {getattr(parameters, name):g}")
    for name in SCALARS:
        if name.startswith(("hs_", "ls_")) or name in POSITIVE:
            continue
        if getattr(parameters, name) < 0:
            raise ParameterError(f"{name} must not be negative, not {getattr(parameters, name):g}")

    # hysteresis of each comparator
    if parameters.hs_on_v >= parameters.hs_off_v:
        raise ParameterError(f"HS turns the PMOS array on at {parameters.hs_on_v:g} V, "
                             f"not below its release at {parameters.hs_off_v:g} V")
    if parameters.ls_off_v >= parameters.ls_on_v:
        raise ParameterError(f"LS releases the NMOS array at {parameters.ls_off_v:g} V, "
                             f"not below its turn-on at {parameters.ls_on_v:g} V")

    # sense curve
    try:
        current = np.asarray(parameters.sense_current_a, dtype=float)
        voltage = np.asarray(parameters.sense_voltage_v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"sense curve is not a list of numbers: {error}") from None
    if current.ndim != 1 or current.shape != voltage.shape or current.size < 2:
        raise ParameterError(f"sense curve has {current.size} currents and {voltage.size} "
                             "voltages, at least two equal in number needed")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ParameterError("sense curve holds NaN or infinite values")
    order = np.argsort(current)
    if np.any(np.diff(current[order]) <= 0):
        raise ParameterError("sense curve repeats a current")
    if np.any(np.diff(voltage[order]) >= 0):
        raise ParameterError("S must fall as the linear stage sources more, "
                             "and the sense curve does not")

    # output impedance against current
    try:
        tables = [np.asarray(getattr(parameters, name), dtype=float)
                  for name in ("impedance_current_a", "impedance_inductance_h", "impedance_pole_s")]
    except (TypeError, ValueError) as error:
        raise ParameterError(f"output impedance table is not a list of numbers: {error}") from None
    current, inductance, pole = tables
    if any(table.ndim != 1 or table.size != current.size for table in tables):
        raise ParameterError("output impedance table needs currents, inductances and poles "
                             "equal in number")
    if current.size:
        if current.size < 2:
            raise ParameterError("output impedance table needs two currents or more")
        if not all(np.all(np.isfinite(table)) for table in tables):
            raise ParameterError("output impedance table holds NaN or infinite values")
        if np.any(np.diff(current) <= 0):
            raise ParameterError("output impedance table's currents must rise")
        if np.any(inductance <= 0) or np.any(pole < 0):
            raise ParameterError("output impedance table needs positive inductances "
                                 "and poles of zero or more")
    check_vout_tables(parameters)
    return parameters


def check_vout_tables(parameters):
    """The shifts of S and of the trips against VOUT, when given."""
    try:
        vout, current, sense, trips = [np.asarray(getattr(parameters, name), dtype=float)
                                       for name in ("sense_vout_v", "sense_shift_current_a",
                                                    "sense_shift_v", "trip_shift_v")]
    except (TypeError, ValueError) as error:
        raise ParameterError(f"VOUT table is not a list of numbers: {error}") from None
    if not (vout.size or current.size or sense.size or trips.size):
        return
    if vout.ndim != 1 or vout.size < 2 or np.any(np.diff(vout) <= 0):
        raise ParameterError("sense_vout_v needs two rising VOUT values or more")
    if current.ndim != 1 or current.size < 2 or np.any(np.diff(current) <= 0):
        raise ParameterError("sense_shift_current_a needs two rising currents or more")
    if sense.size != vout.size * current.size:
        raise ParameterError(f"sense_shift_v holds {sense.size} values, not "
                             f"{vout.size} VOUT by {current.size} currents")
    if trips.size != 4 * vout.size:
        raise ParameterError(f"trip_shift_v holds {trips.size} values, not four for each of "
                             f"{vout.size} VOUT")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(current))
            and np.all(np.isfinite(sense)) and np.all(np.isfinite(trips))):
        raise ParameterError("VOUT table holds NaN or infinite values")
    levels = np.array([parameters.hs_on_v, parameters.hs_off_v, parameters.ls_on_v,
                       parameters.ls_off_v]) + trips.reshape(vout.size, 4)
    for volts, (hs_on, hs_off, ls_on, ls_off) in zip(vout, levels):
        if hs_on >= hs_off or ls_off >= ls_on:
            raise ParameterError(f"the trips at VOUT {volts:g} V lose their hysteresis")


def read_parameters(path):
    """Parameters from a JSON file of {"field": {"value": ..., "source": ...}}."""
    with open(path) as file:
        entries = json.load(file)
    known = {field.name for field in dataclasses.fields(Parameters)}
    unknown = sorted(set(entries) - known)
    if unknown:
        raise ParameterError(f"{path} names unknown fields: {', '.join(unknown)}")
    values = {}
    for name, entry in entries.items():
        value = entry["value"] if isinstance(entry, dict) else entry
        values[name] = tuple(value) if isinstance(value, list) else value
    try:
        parameters = Parameters(**values)
    except TypeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return check(parameters)


# ---------------------------------------------------------------------------
# Envelopes
# ---------------------------------------------------------------------------

def sine(frequency=1e6, settle=SETTLE, measured=MEASURED, step=STEP, offset=1.25, amplitude=0.75):
    """Time and VREF of a sine envelope, which the gain-2 stage maps to VOUT."""
    time = np.arange(int(round((settle + measured) / step)) + 1) * step
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time)


# ---------------------------------------------------------------------------
# Hysteretic loop in the time domain
# ---------------------------------------------------------------------------

@dataclass
class Waveform:
    """Samples of the loop on its fixed step; coil has one sample more."""

    step: float
    time: np.ndarray
    vref: np.ndarray
    vout: np.ndarray
    lx: np.ndarray
    coil: np.ndarray
    linear: np.ndarray
    sense: np.ndarray
    pmos: np.ndarray
    nmos: np.ndarray


class SenseCurve:
    """S against linear-stage current, linear between points and beyond the ends."""

    def __init__(self, parameters):
        pairs = sorted(zip(parameters.sense_current_a, parameters.sense_voltage_v))
        self.current = [float(current) for current, _ in pairs]
        self.voltage = [float(voltage) for _, voltage in pairs]

    def __call__(self, current):
        index = bisect.bisect_right(self.current, current) - 1
        index = min(max(index, 0), len(self.current) - 2)
        low, high = self.current[index], self.current[index + 1]
        fraction = (current - low) / (high - low)
        return self.voltage[index] + fraction * (self.voltage[index + 1] - self.voltage[index])


class VoutShift:
    """Shifts of S and of the four trips at the present VOUT, linear between rows.

    Held at the end rows outside their VOUT, and at the end currents
    outside the shift table's currents.
    """

    def __init__(self, parameters):
        self.vout = [float(value) for value in parameters.sense_vout_v]
        self.current = [float(value) for value in parameters.sense_shift_current_a]
        count = len(self.current)
        flat = [float(value) for value in parameters.sense_shift_v]
        self.sense = [flat[row * count:(row + 1) * count] for row in range(len(self.vout))]
        flat = [float(value) for value in parameters.trip_shift_v]
        self.trips = [flat[row * 4:(row + 1) * 4] for row in range(len(self.vout))]

    def __bool__(self):
        return bool(self.vout)

    def row(self, vout):
        """Row below VOUT and the fraction of the way to the next."""
        if vout <= self.vout[0]:
            return 0, 0.0
        if vout >= self.vout[-1]:
            return len(self.vout) - 2, 1.0
        index = bisect.bisect_right(self.vout, vout) - 1
        return index, (vout - self.vout[index]) / (self.vout[index + 1] - self.vout[index])

    def sense_shift(self, vout, current):
        index, fraction = self.row(vout)
        if current <= self.current[0]:
            point, part = 0, 0.0
        elif current >= self.current[-1]:
            point, part = len(self.current) - 2, 1.0
        else:
            point = bisect.bisect_right(self.current, current) - 1
            part = (current - self.current[point]) / (self.current[point + 1] - self.current[point])
        low, high = self.sense[index], self.sense[index + 1]
        below = low[point] + part * (low[point + 1] - low[point])
        above = high[point] + part * (high[point + 1] - high[point])
        return below + fraction * (above - below)

    def trip_shifts(self, vout):
        index, fraction = self.row(vout)
        low, high = self.trips[index], self.trips[index + 1]
        return [a + fraction * (b - a) for a, b in zip(low, high)]


class OutputImpedance:
    """The linear stage's closed-loop output impedance R + sL / (1 + s tau) on the step.

    This is the form of the design's own measured closed-loop output
    impedance: its inductance falls and its resistance rises above a few
    megahertz as the loop gain runs out. The inductive part u obeys
    u + tau du/dt = L di/dt, taken by backward Euler, so that tau = 0 gives
    the plain R + sL of earlier parameter sets.

    L and tau may follow the stage's current (a table of the small-signal
    fits at several currents, held at its ends). The class-AB output device
    that carries the current gains transconductance away from idle, so the
    loop's output inductance falls several times within the ripple. They are
    taken at the previous step's current.
    """

    def __init__(self, resistance, inductance, pole, step, table=((), (), ())):
        self.resistance = resistance
        self.step = step
        self.points = [list(map(float, column)) for column in table]
        self.inductive = 0.0
        self.current = 0.0
        self.set(inductance, pole)
        self.follow(0.0)

    def set(self, inductance, pole):
        self.memory = pole / (pole + self.step)
        self.gain = inductance / (pole + self.step)

    def follow(self, current):
        """L and tau from the table at a current."""
        currents, inductances, poles = self.points
        if not currents:
            return
        if current <= currents[0]:
            self.set(inductances[0], poles[0])
        elif current >= currents[-1]:
            self.set(inductances[-1], poles[-1])
        else:
            index = bisect.bisect_right(currents, current) - 1
            fraction = (current - currents[index]) / (currents[index + 1] - currents[index])
            self.set(inductances[index] + fraction * (inductances[index + 1] - inductances[index]),
                     poles[index] + fraction * (poles[index + 1] - poles[index]))

    @property
    def series(self):
        """Ohms seen by the present step's current."""
        return self.resistance + self.gain

    def offset(self):
        """The part of the drop that the present step's current does not set."""
        return self.memory * self.inductive - self.gain * self.current

    def voltage(self, current):
        return self.series * current + self.offset()

    def advance(self, current):
        self.inductive = self.memory * self.inductive + self.gain * (current - self.current)
        self.current = current
        self.follow(current)


class TransportDelay:
    """A switch request reaching its array after the on or the off delay, in steps.

    A request pulse shorter than the difference of the two delays is lost, as in
    a real gate chain, instead of arriving after its own end.
    """

    def __init__(self, on_steps, off_steps):
        self.on_steps = max(1, on_steps)
        self.off_steps = max(1, off_steps)
        self.queue = deque()
        self.state = False

    def request(self, index, state):
        due = index + (self.on_steps if state else self.off_steps)
        if self.queue and self.queue[-1][0] >= due:
            self.queue.pop()
        else:
            self.queue.append((due, state))

    def at(self, index):
        while self.queue and self.queue[0][0] <= index:
            self.state = self.queue.popleft()[1]
        return self.state


def simulate(parameters, time, vref, step=STEP):
    """The loop of the modulator on a fixed step, from a VREF record.

    After the behavioural model of the dissertation on wideband envelope
    tracking and hybrid EER power amplifiers for WLAN 802.11g OFDM signals,
    Chapter 4, Figure 4.6: the coil integrates LX - VOUT, the linear stage holds
    VOUT and carries the difference to the load, and the comparators switch on
    the linear-stage current, here read through S at the class-AB gates.
    """
    p = check(parameters)
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if time.ndim != 1 or time.shape != vref.shape or time.size < 2:
        raise ParameterError("VREF record needs equal time and value arrays of two samples or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(vref)):
        raise ParameterError("VREF record has a time that does not rise or a value that is not finite")
    if not step > 0:
        raise ParameterError(f"step must be positive, not {step:g}")
    count = int(math.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    grid = time[0] + step * np.arange(count)
    reference = np.interp(grid, time, vref)

    # first-order filters on the step: closed-loop bandwidth and sense lag
    follow = 1.0 - math.exp(-2 * math.pi * p.bandwidth_hz * step)
    lag = 1.0 - math.exp(-step / p.sense_lag_s) if p.sense_lag_s > 0 else 1.0

    # The output impedance of the closed loop is solved implicitly, so it
    # needs no step finer than L/R_load.
    output = OutputImpedance(p.output_resistance_ohm, p.output_inductance_h, p.output_pole_s, step,
                             (p.impedance_current_a, p.impedance_inductance_h, p.impedance_pole_s))

    supply, ron_p, ron_n, diode = p.supply_v, p.pmos_ron_ohm, p.nmos_ron_ohm, p.diode_drop_v
    slope, coil_ohm, load, gain = step / p.coil_h, p.coil_ohm, p.load_ohm, p.gain
    trips = [p.hs_on_v, p.hs_off_v, p.ls_on_v, p.ls_off_v]
    hs_on, hs_off, ls_on, ls_off = trips
    curve = SenseCurve(p)
    shift = VoutShift(p)
    high_side = TransportDelay(round(p.pmos_on_delay_s / step), round(p.pmos_off_delay_s / step))
    low_side = TransportDelay(round(p.nmos_on_delay_s / step), round(p.nmos_off_delay_s / step))

    vout_out = [0.0] * count
    lx_out = [0.0] * count
    coil_out = [0.0] * (count + 1)
    linear_out = [0.0] * count
    sense_out = [0.0] * count
    pmos_out = [False] * count
    nmos_out = [False] * count

    # start at the operating point, with the coil carrying the load
    levels = reference.tolist()
    target = gain * levels[0]
    coil = target / load
    linear = 0.0
    sensed = 0.0
    hs_state = ls_state = False
    pmos = nmos = False

    for index in range(count):
        target += follow * (gain * levels[index] - target)

        # driver with its interlock
        pmos_request = high_side.at(index)
        nmos_request = low_side.at(index)
        pmos = pmos and pmos_request
        nmos = nmos and nmos_request
        if pmos_request and not pmos and not nmos:
            pmos = True
        if nmos_request and not nmos and not pmos:
            nmos = True

        # linear stage: VOUT = gain VREF filtered, less Z(s) i_lin, with
        # i_lin = VOUT/R_load - i_coil
        series = output.series
        vout = (target + series * coil - output.offset()) / (1.0 + series / load)
        linear = vout / load - coil
        output.advance(linear)

        # switch node
        if pmos:
            lx = supply - coil * ron_p
        elif nmos:
            lx = -coil * ron_n
        elif coil > 0:
            lx = -diode
        elif coil < 0:
            lx = supply + diode
        else:
            lx = vout

        vout_out[index] = vout
        lx_out[index] = lx
        coil_out[index] = coil
        linear_out[index] = linear
        pmos_out[index] = pmos
        nmos_out[index] = nmos

        # comparators on the lagged sense voltage
        sensed += lag * (linear - sensed)
        s = curve(sensed)
        if shift:
            s += shift.sense_shift(vout, sensed)
            hs_on, hs_off, ls_on, ls_off = [level + moved for level, moved
                                            in zip(trips, shift.trip_shifts(vout))]
        sense_out[index] = s
        if s < hs_on and not hs_state:
            hs_state = True
            high_side.request(index, True)
        elif s > hs_off and hs_state:
            hs_state = False
            high_side.request(index, False)
        if s > ls_on and not ls_state:
            ls_state = True
            low_side.request(index, True)
        elif s < ls_off and ls_state:
            ls_state = False
            low_side.request(index, False)

        # coil, which stops at zero once both arrays are off
        following = coil + slope * (lx - coil * coil_ohm - vout)
        if not pmos and not nmos and coil != 0 and (following > 0) != (coil > 0):
            following = 0.0
        coil = following

    coil_out[count] = coil
    return Waveform(step=step, time=grid, vref=reference, vout=np.array(vout_out),
                    lx=np.array(lx_out), coil=np.array(coil_out), linear=np.array(linear_out),
                    sense=np.array(sense_out), pmos=np.array(pmos_out), nmos=np.array(nmos_out))


# ---------------------------------------------------------------------------
# Switch edges
# ---------------------------------------------------------------------------

@dataclass
class Edges:
    """Indices of the switch edges inside a window, each array's own."""

    pmos_on: np.ndarray
    pmos_off: np.ndarray
    nmos_on: np.ndarray
    nmos_off: np.ndarray


def edges(waveform, first, last):
    start = max(first, 1)
    found = {}
    for name in ("pmos", "nmos"):
        state = getattr(waveform, name)
        now, before = state[start:last], state[start - 1:last - 1]
        found[f"{name}_on"] = np.nonzero(now & ~before)[0] + start
        found[f"{name}_off"] = np.nonzero(~now & before)[0] + start
    return Edges(**found)


def swing(waveform, index):
    """How far LX moves at the edges of the given indices, in V."""
    return np.abs(waveform.lx[index] - waveform.lx[index - 1])


def pvdd_current(parameters, waveform):
    """Current drawn from PVDD by the arrays: the PMOS channel or its body diode."""
    pmos_diode = ~waveform.pmos & ~waveform.nmos & (waveform.coil[:-1] < 0)
    return np.where(waveform.pmos | pmos_diode, waveform.coil[:-1], 0.0)


# ---------------------------------------------------------------------------
# Loss terms, each in W averaged over the window
# ---------------------------------------------------------------------------

def conduction_loss(p, waveform, first, last):
    """Switch conduction, integrated on the waveform.

    Kwak, "High efficiency wideband envelope tracking power amplifier for
    next-generation wireless communications", Chapter 2, eq. 2.2:
    D Ion^2 Ronp + (1 - D) Ion^2 Ronn, with D and Ion taken sample by sample.
    """
    coil = waveform.coil[first:last]
    ron = np.where(waveform.pmos[first:last], p.pmos_ron_ohm,
                   np.where(waveform.nmos[first:last], p.nmos_ron_ohm, 0.0))
    return float(np.mean(ron * coil ** 2))


def crossover_energy(p, waveform, found):
    """Channel current and LX voltage overlapping at the edges, in J.

    Kwak, "High efficiency wideband envelope tracking power amplifier for
    next-generation wireless communications", Chapter 2, eq. 2.4:
    Vdmax Ion tcross fsw / alpha with alpha = 2, summed edge by edge.

    A turn-on is hard when the coil current holds LX at the other rail (PMOS
    with the coil current positive, NMOS with it negative). The array then
    takes the whole coil current over the edge time while the opposite body
    diode holds LX, which gives Vdmax Ion tcross / 2.

    At the turn-off of the array that carries the coil current, the switch
    node capacitance takes that current while the channel current falls
    linearly over the edge time tf. LX moves by I t^2 / (2 C tf), so the
    overlap is I^2 tf^2 / (24 C) while LX needs longer than tf / 2 to swing
    (its transition time C V / I), and tends to V I tf / 2 (alpha = 2) as C
    vanishes. Every other edge hands the current between an array and its own
    body diode, across Vd only, and counts no overlap.
    """
    edge = p.switch_edge_s
    coil = waveform.coil
    energy = 0.0

    # hard turn-on
    for index, sign in ((found.pmos_on, 1.0), (found.nmos_on, -1.0)):
        current = sign * coil[index]
        hard = current > 0
        energy += float(np.sum(swing(waveform, index[hard]) * current[hard] * edge / 2))

    # turn-off with the capacitance snubbing LX
    capacitance = p.lx_capacitance_f
    for index, sign in ((found.pmos_off, 1.0), (found.nmos_off, -1.0)):
        current = sign * coil[index]
        carried = current > 0
        current, volts = current[carried], swing(waveform, index[carried])
        if capacitance == 0 or edge == 0:
            energy += float(np.sum(volts * current * edge / 2))
            continue
        reach = np.sqrt(2 * capacitance * volts * edge / current)
        early = reach >= edge
        snubbed = current ** 2 * edge ** 2 / (24 * capacitance)
        reach = np.minimum(reach, edge)
        clamped = (current ** 2 / (2 * capacitance * edge) * (reach ** 3 / 3 - reach ** 4 / (4 * edge))
                   + volts * current * (edge - reach) ** 2 / (2 * edge))
        energy += float(np.sum(np.where(early, snubbed, clamped)))
    return energy


def switch_node_energy(p, waveform, found):
    """Charge of the switch node capacitance at the turn-on edges, in J.

    Kwak, "High efficiency wideband envelope tracking power amplifier for
    next-generation wireless communications", Chapter 2, eq. 2.5:
    Cd Vdmax^2 fsw, which counts both edges of a cycle as hard.

    Only a turn-on moves LX through a channel. The hard one (PMOS with the coil
    current positive) charges Clx from -Vd to the supply and loses half of
    Clx dV^2 in the channel. The half that Clx stores goes back to the coil at
    the following turn-off, where the coil current itself carries LX down, so
    that edge loses nothing here. A turn-on after the array's own body diode
    moves LX by about Vd only.
    """
    index = np.concatenate([found.pmos_on, found.nmos_on])
    return float(np.sum(0.5 * p.lx_capacitance_f * swing(waveform, index) ** 2))


def gate_drive_energy(p, found):
    """Gate drive, in J.

    Kwak, "High efficiency wideband envelope tracking power amplifier for
    next-generation wireless communications", Chapter 2, eq. 2.6: Cg Vgs^2 fsw,
    here the energy per on/off cycle of both arrays from the block simulation.
    A cycle counts half for each array's turn-on, so a PMOS cycle with no NMOS
    pulse (where the switcher saturates) costs half the energy.
    """
    return p.drive_energy_j * 0.5 * (found.pmos_on.size + found.nmos_on.size)


def damping_energy(p, supply_current, found):
    """Ring of the bonds after each step of the arrays' supply current, in J.

    An estimate: the on-chip decoupling takes every step of the PVDD current,
    and the loop of the PVDD and PGND bonds (2 bond_h) is left with
    0.5 L dI^2, which its damping resistor dissipates before the next edge.
    With the coil current positive only the PMOS edges step that current,
    since the NMOS channel and its body diode both return through PGND.
    """
    index = np.unique(np.concatenate([found.pmos_on, found.pmos_off, found.nmos_on, found.nmos_off]))
    step = supply_current[index] - supply_current[index - 1]
    return float(np.sum(0.5 * 2 * p.bond_h * step ** 2))


def diode_loss(p, waveform, first, last):
    """Body diode while both arrays are off: Vd |i_coil|."""
    off = ~waveform.pmos[first:last] & ~waveform.nmos[first:last]
    return float(np.mean(np.where(off, p.diode_drop_v * np.abs(waveform.coil[first:last]), 0.0)))


def coil_loss(p, waveform, first, last):
    return float(np.mean(p.coil_ohm * waveform.coil[first:last] ** 2))


def linear_loss(p, waveform, first, last):
    """Output devices of the linear stage, on the waveform.

    Kwak, "High efficiency wideband envelope tracking power amplifier for
    next-generation wireless communications", Chapter 4, eq. 4.2 (MN sinks
    Isw - Iload at Vout) and eq. 4.3 (MP sources Iload - Isw across VDD - Vout).
    Sourcing draws i_lin from the supply, sinking draws nothing.
    """
    linear, vout = waveform.linear[first:last], waveform.vout[first:last]
    sinking = np.maximum(-linear, 0.0) * vout
    sourcing = np.maximum(linear, 0.0) * (p.supply_v - vout)
    return float(np.mean(sinking + sourcing))


def quiescent_loss(p):
    return p.quiescent_a * p.supply_v


def switcher_rest_loss(p):
    return p.switcher_rest_w


# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------

LOSSES = ["conduction", "crossover", "switch_node", "gate_drive", "body_diode", "coil",
          "linear_stage", "quiescent", "switcher_rest", "damping"]


@dataclass
class Prediction:
    """Figures of one model run over its measured window; powers in mW."""

    efficiency_pct: float
    fsw_mhz: float
    tracking_error_mv: float       # waveform error and noise in quadrature
    waveform_error_mv: float
    noise_mv: float                # an estimate from .noise, since transient is silent
    ripple_mv: float
    switcher_share_pct: float
    diode_pct: float
    load_mw: float
    supply_mw: float               # load plus every loss term
    losses: dict
    supply_from_currents_mw: float
    stored_mw: float               # energy taken by the coil over the window
    waveform: Waveform = dataclasses.field(repr=False, default=None)

    def figures(self):
        """Scalar figures by name, the loss terms as loss_<term>_mw."""
        names = ["efficiency_pct", "fsw_mhz", "tracking_error_mv", "waveform_error_mv", "noise_mv",
                 "ripple_mv", "switcher_share_pct", "diode_pct", "load_mw", "supply_mw",
                 "supply_from_currents_mw", "stored_mw"]
        figures = {name: float(getattr(self, name)) for name in names}
        figures.update({f"loss_{name}_mw": value for name, value in self.losses.items()})
        return figures

    def table(self):
        """The loss table as aligned text."""
        lines = [f"{'Loss':<14}{'mW':>9}"]
        lines += [f"{name:<14}{value:9.2f}" for name, value in self.losses.items()]
        lines.append(f"{'total':<14}{sum(self.losses.values()):9.2f}")
        lines.append(f"{'load':<14}{self.load_mw:9.2f}")
        lines.append(f"{'supply':<14}{self.supply_mw:9.2f}")
        return "\n".join(lines)


def window(waveform, settle, measured):
    first = int(round(settle / waveform.step))
    last = first + int(round(measured / waveform.step))
    if measured <= 0 or first < 0 or last > waveform.time.size:
        raise ParameterError(f"window of {settle:g} s settle and {measured:g} s measured "
                             f"lies outside the record of {waveform.time.size} steps")
    return first, last


def predict(parameters, time, vref, settle, measured, step=STEP, longest_delay=LONGEST_DELAY):
    """Run the loop on a VREF record and read its figures over the measured window."""
    p = check(parameters)
    waveform = simulate(p, time, vref, step)
    first, last = window(waveform, settle, measured)
    duration = (last - first) * step
    found = edges(waveform, first, last)
    supply_current = pvdd_current(p, waveform)

    # loss terms
    watts = {
        "conduction":   conduction_loss(p, waveform, first, last),
        "crossover":    crossover_energy(p, waveform, found) / duration,
        "switch_node":  switch_node_energy(p, waveform, found) / duration,
        "gate_drive":   gate_drive_energy(p, found) / duration,
        "body_diode":   diode_loss(p, waveform, first, last),
        "coil":         coil_loss(p, waveform, first, last),
        "linear_stage": linear_loss(p, waveform, first, last),
        "quiescent":    quiescent_loss(p),
        "switcher_rest": switcher_rest_loss(p),
        "damping":      damping_energy(p, supply_current, found) / duration,
    }
    load = float(np.mean(waveform.vout[first:last] ** 2) / p.load_ohm)
    supply = load + sum(watts.values())

    # the same supply from the currents on the waveform and the edge energies
    linear_draw = np.maximum(waveform.linear[first:last], 0.0)
    core = p.supply_v * (p.quiescent_a + float(np.mean(linear_draw)))
    edge_watts = sum(watts[name] for name in ("crossover", "switch_node", "gate_drive", "damping"))
    from_currents = (p.supply_v * float(np.mean(supply_current[first:last])) + edge_watts + core
                     + p.switcher_rest_w)
    # energy into the coil's inductance on the step, L i di, so that the
    # check holds to rounding instead of to the step's truncation
    coil = waveform.coil
    stored = p.coil_h * float(np.sum(coil[first:last] * np.diff(coil[first:last + 1]))) / duration

    # tracking against VREF, as the transistor bench reads it
    span = slice(first, last)
    error = measure.tracking_error_mv(waveform.time[span], waveform.vref[span], waveform.vout[span],
                                      longest_delay, step)
    ripple = measure.ripple_mv(waveform.time[span], waveform.vref[span], waveform.vout[span],
                               longest_delay, step)
    noise = 1e3 * p.noise_vrms

    off = ~waveform.pmos[span] & ~waveform.nmos[span] & (waveform.coil[span] != 0)
    return Prediction(
        efficiency_pct=100.0 * load / supply,
        fsw_mhz=1e-6 * found.pmos_on.size / duration,
        tracking_error_mv=math.hypot(error, noise),
        waveform_error_mv=error,
        noise_mv=noise,
        ripple_mv=ripple,
        switcher_share_pct=100.0 * (supply - core) / supply,
        diode_pct=100.0 * float(np.mean(off)),
        load_mw=1e3 * load,
        supply_mw=1e3 * supply,
        losses={name: 1e3 * value for name, value in watts.items()},
        supply_from_currents_mw=1e3 * from_currents,
        stored_mw=1e3 * stored,
        waveform=waveform,
    )


def ofdm(parameters, step=STEP):
    """The model on the synthesised OFDM envelope."""
    from . import envelope
    time, vref = envelope.ofdm(step)
    return predict(parameters, time, vref, envelope.SETTLE, envelope.MEASURED, step)


# ---------------------------------------------------------------------------
# Envelope frequency
# ---------------------------------------------------------------------------

@dataclass
class FrequencyPoint:
    frequency_hz: float
    efficiency_pct: float
    tracking_error_mv: float


@dataclass
class BandwidthNeed:
    """Closed-loop bandwidth at which the error meets the limit, or the highest tried."""

    bandwidth_hz: float
    tracking_error_mv: float
    met: bool


def sine_prediction(parameters, frequency, step=STEP):
    time, vref = sine(frequency, step=step)
    # One delay search shorter than a period, since every period fits equally well.
    longest = min(LONGEST_DELAY, 0.75 / frequency)
    return predict(parameters, time, vref, SETTLE, MEASURED, step, longest)


def frequency_record(parameters, frequencies=(1e6, 2e6, 5e6, 10e6, 20e6), step=STEP):
    """Efficiency and tracking error of the sine envelope at each frequency."""
    record = []
    for frequency in frequencies:
        prediction = sine_prediction(parameters, frequency, step)
        record.append(FrequencyPoint(frequency, prediction.efficiency_pct,
                                     prediction.tracking_error_mv))
    return record


def with_bandwidth(parameters, bandwidth):
    """The linear stage scaled to another closed-loop bandwidth.

    The output inductance, its pole and the sense lag all come from the same
    loop, so they scale inversely with its bandwidth.
    """
    ratio = parameters.bandwidth_hz / bandwidth
    return dataclasses.replace(parameters, bandwidth_hz=bandwidth,
                               output_inductance_h=parameters.output_inductance_h * ratio,
                               output_pole_s=parameters.output_pole_s * ratio,
                               impedance_inductance_h=tuple(value * ratio for value in
                                                            parameters.impedance_inductance_h),
                               impedance_pole_s=tuple(value * ratio for value in
                                                      parameters.impedance_pole_s),
                               sense_lag_s=parameters.sense_lag_s * ratio)


def bandwidth_needed(parameters, frequency, limit_mv=60.0, lowest=None, highest=1e9,
                     iterations=16, step=STEP):
    """Bisection, on a log scale, for the bandwidth that meets limit_mv at frequency."""
    check(parameters)
    lowest = parameters.bandwidth_hz / 10 if lowest is None else lowest
    if not 0 < lowest < highest:
        raise ParameterError(f"bandwidth search from {lowest:g} to {highest:g} Hz is empty")

    def error(bandwidth):
        return sine_prediction(with_bandwidth(parameters, bandwidth), frequency, step).tracking_error_mv

    top = error(highest)
    if top > limit_mv:
        return BandwidthNeed(highest, top, False)
    bottom = error(lowest)
    if bottom <= limit_mv:
        return BandwidthNeed(lowest, bottom, True)
    for _ in range(iterations):
        middle = math.sqrt(lowest * highest)
        value = error(middle)
        if value <= limit_mv:
            highest, top = middle, value
        else:
            lowest = middle
    return BandwidthNeed(highest, top, True)
