# -----------------------------------------------------------------------------
# blocks.py  Block simulations that give the model its parameters
# -----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError

LOAD_OHM = 25.0
COIL_H = 4.7e-6
COIL_OHM = 1.0
REFERENCE = 1.25              # VOUT at 2.5 V, mid-envelope
ON_CURRENT = 5e-3             # channel current that counts a switch as on

# S names the sense signal at the comparator inputs of the macro
SENSE = ("v(xdut.xcore.vgp) - v(xdut.xcore.vgpq) + v(xdut.xcore.vgn) - v(xdut.xcore.vgnq)")
SENSE_NODES = "v(xdut.xcore.vgp) v(xdut.xcore.vgpq) v(xdut.xcore.vgn) v(xdut.xcore.vgnq)"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# The macro's operating points need gmin stepping, and its first kind
# sometimes fails before the next succeeds, so only a failure of the whole
# operating point counts. An operating point that fell back to a transient
# one may leave latches undecided, so that counts too.
FAILURES = re.compile(r"^(Error|ERROR)\b|DC solution failed|operating point failed|"
                      r"Transient op started|singular matrix|[Tt]imestep too small|"
                      r"could not find a valid modelname|no such vector|"
                      r"not available or has zero length|aborted", re.MULTILINE)


TIME_STEP = re.compile(r"[Tt]imestep too small")


def run(deck, folder, name):
    """Runs a deck in batch and returns its log; raises on any failure.

    ngspice can stop a transient with a time step too small (about 1e-22 s)
    where a step lands a rounding error short of a breakpoint or of the stop
    time, while the circuit is quiet there. Such a run is repeated once with
    Gear integration, which takes other steps; a second stop is a failure.
    """
    try:
        return ngspice.run(deck, folder, name, FAILURES)
    except ngspice.SimulationError:
        log = pathlib.Path(folder) / f"{name}.log"
        stopped = log.is_file() and TIME_STEP.search(log.read_text(errors="replace"))
        if not stopped or ".control" not in deck:
            raise
    gear = deck.replace(".control", ".option method=gear\n.control", 1)
    return ngspice.run(gear, folder, f"{name}_gear", FAILURES)


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

SUPPLIES = """\
* supplies through the bonds, one wire on VDD and VSS, two on PVDD and PGND
vsup_core   sup_core    0           {vdd}
rsup_core   sup_core    sup_core_r  20m
lsup_core   sup_core_r  vdd         1n
rbond_vss   0           vss_r       20m
lbond_vss   vss_r       vss         1n
vsup_power  sup_power   0           {vdd}
rsup_power  sup_power   sup_power_r 10m
lsup_power  sup_power_r pvdd        0.5n
rbond_pgnd  0           pgnd_r      10m
lbond_pgnd  pgnd_r      pgnd        0.5n"""


def pins(code, swen):
    """Mode and trim pins, each through 1 kohm."""
    swen_level = "{vdd}" if swen else "0"
    lines = ["* logic pins",
             "ven     en_s    0 {vdd}",
             "ren     en_s    en    1k",
             f"vswen   swen_s  0 {swen_level}",
             "rswen   swen_s  swen  1k",
             "rtest   test    0     1k",
             "rtsel   tsel    0     1k",
             "ratest  atest   0     1k"]
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit}  trim{bit}_s 0 {level}")
        lines.append(f"rtrim{bit}  trim{bit}_s trim{bit} 1k")
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pwl_stop(points):
    """The last time of pwl(points), written exactly as the source writes it.

    A stop time a few femtoseconds past the source's last breakpoint leaves
    ngspice a step of about 1e-22 s there, and it aborts with a time step
    too small.
    """
    return f"{points[-1][0]:.6g}"


def checked_figure(value, name, low=None, high=None):
    value = measure.finite(float(value), name)
    if low is not None and value < low:
        raise MeasurementError(f"{name} is {value:g}, below {low:g}")
    if high is not None and value > high:
        raise MeasurementError(f"{name} is {value:g}, above {high:g}")
    return value


# ---------------------------------------------------------------------------
# Linear stage at mid-envelope
# ---------------------------------------------------------------------------
# The coil's far end is a current source on a 1 F capacitor, so the coil
# carries an exact DC current and its far end is grounded at AC and over a
# short transient. The switcher is enabled as while tracking, so the damper
# is off. LX then has no path to VOUT, since the coil leaves from VOUT.

LINEAR_CIRCUIT = """\
{title}

{preamble}

{supplies}

* reference through 50 ohm
vref_s  vref_s  0 dc {reference} ac 0
rref    vref_s  vref 50

{pins}

* macro, PA load and the coil's DC current
xdut vdd pvdd vss pgnd vref vout lx en swen trim3 trim2 trim1 trim0 test tsel atest tout akeso
ctout   tout      0         50f
rload   vout      0         {load}
lcoil   vout      coil_mid  {coil_h}
rcoil   coil_mid  coil_end  {coil_ohm}
icoil   0         coil_end  dc {idle_coil}
ccoil   coil_end  0         1

* AC current into VOUT, and the output current's ramps at the coil's slopes
iprobe  0 vout dc 0 ac 0
istep   0 vout {ramp}
"""

# Every point of the sense sweep needs gmin stepping, about 2 s each on the
# whole macro, so the points are spread thinly away from idle. S is steepest
# within a few milliamperes of idle, where the comparators trip.
LINEAR_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) i(lcoil) {sense_nodes}

* sense curve
{sweeps}

* the same near idle at the envelope's ends
{side_sweeps}

* closed loop from VREF
alter @vref_s[acmag] = 1
ac dec 20 1k 1g
let gain = mag(v(vout) / v(vref))
wrdata closed.dat gain

* output impedance of the macro, less the load and the coil
alter @vref_s[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1meg 20meg
let impedance = v(vout) / (1 - v(vout) / {load} - i(lcoil))
let resistance = real(impedance)
let reactance = imag(impedance)
wrdata impedance.dat resistance reactance

* the same away from idle
{impedance_sweep}

* sense lag
alter @iprobe[acmag] = 0
alter icoil dc = {start_coil}
tran 0.5n {stop} 0 0.5n
let current = v(vout) / {load} + i(lcoil)
let sense = {sense}
wrdata lag.dat current sense
.endc
.end
"""

IMPEDANCE_POINT = """\
alter icoil dc = {coil:.6g}
ac dec 10 1meg 20meg
let impedance = v(vout) / (1 - v(vout) / {load} - i(lcoil))
let resistance = real(impedance)
let reactance = imag(impedance)
wrdata impedance_{index}.dat resistance reactance"""

SWEEP = """\
dc icoil {start:.6g} {stop:.6g} {step:.6g}
let current = v(vout) / {load} + i(lcoil)
let sense = {sense}
wrdata {name}_{index}.dat current sense {sense_nodes}"""

# KLU gives wrong noise, so this deck runs on Sparse 1.3. With the switcher
# enabled the damper's NMOS is off; fully on, the kit would give it negative
# noise.
NOISE_CONTROL = """\
.options sparse
.control
set num_threads=1
set sqrnoise
noise v(vout) vref_s dec 20 {low:g} {high:g} 1
setplot noise2
print all
.endc
.end
"""

SWEEP_SPAN = 0.15            # linear-stage current either way, A
SIDE_REFERENCES = (0.5, 2.0)  # VOUT at 1 and 4 V
# One sweep each, since every fresh operating point of the macro at VOUT 4 V
# risks ngspice's transient fallback, and the points after the first start
# from their neighbour. The ripple moves the stage about 15 mA either way.
SIDE_SPAN = 0.02
SIDE_PIECES = [(0.02, -0.02, 0.001)]
SWEEP_PIECES = [(0.15, 0.025, 0.025), (0.02, 0.005, 0.005), (0.004, -0.003, 0.0005),
                (-0.005, -0.02, 0.005), (-0.025, -0.15, 0.025)]
LAG_SWING = 0.015            # ramps from +15 to -15 mA and back
LAG_HOLD = 200e-9
NOISE_BAND = (10e3, 20e6)
IMPEDANCE_FREQUENCIES = (1e6, 2e6, 5e6, 10e6, 20e6)
# Stage currents of the impedance fits away from idle. The ripple swings the
# stage about 10 mA either way, where the output device's transconductance
# has risen several times over its idle value.
IMPEDANCE_CURRENTS = (-0.02, -0.01, -0.005, 0.005, 0.01, 0.02)
# partial noise terms that ngspice lists beside each device's total
NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
               "rd", "rg", "rs"}


def lag_ramp(supply):
    """Current pushed into VOUT: down at the PMOS phase's coil slope, back at the NMOS one's."""
    vout = 2 * REFERENCE
    rise = 2 * LAG_SWING / ((supply - vout) / COIL_H)
    fall = 2 * LAG_SWING / (vout / COIL_H)
    first = LAG_HOLD
    second = first + rise + LAG_HOLD
    return [(0, 0), (first, 0), (first + rise, 2 * LAG_SWING),
            (second, 2 * LAG_SWING), (second + fall, 0), (second + fall + LAG_HOLD, 0)]


def linear_circuit(title, code, supply):
    return LINEAR_CIRCUIT.format(
        title=title, preamble=ngspice.preamble(), supplies=SUPPLIES, pins=pins(code, True),
        reference=REFERENCE, load=LOAD_OHM, coil_h=COIL_H, coil_ohm=COIL_OHM,
        idle_coil=2 * REFERENCE / LOAD_OHM, ramp=pwl(lag_ramp(supply)))


def linear_deck(code, supply):
    idle = 2 * REFERENCE / LOAD_OHM
    ramp = lag_ramp(supply)
    # the coil sources what the stage does not
    sweeps = [SWEEP.format(start=idle + start, stop=idle + stop, step=-step, load=LOAD_OHM,
                           sense=SENSE, sense_nodes=SENSE_NODES, name="sense", index=index)
              for index, (start, stop, step) in enumerate(SWEEP_PIECES)]
    side_sweeps = []
    for side, reference in enumerate(SIDE_REFERENCES):
        side_idle = 2 * reference / LOAD_OHM
        side_sweeps.append(f"alter vref_s dc = {reference:g}")
        side_sweeps += [SWEEP.format(start=side_idle + start, stop=side_idle + stop, step=-step,
                                     load=LOAD_OHM, sense=SENSE, sense_nodes=SENSE_NODES,
                                     name=f"side{side}", index=index)
                        for index, (start, stop, step) in enumerate(SIDE_PIECES)]
    side_sweeps.append(f"alter vref_s dc = {REFERENCE:g}")
    impedance_sweep = [IMPEDANCE_POINT.format(coil=idle - current, load=LOAD_OHM, index=index)
                       for index, current in enumerate(IMPEDANCE_CURRENTS)]
    control = LINEAR_CONTROL.format(
        sense_nodes=SENSE_NODES, sweeps="\n".join(sweeps), side_sweeps="\n".join(side_sweeps),
        load=LOAD_OHM,
        impedance_sweep="\n".join(impedance_sweep),
        start_coil=idle - LAG_SWING, stop=pwl_stop(ramp), sense=SENSE)
    title = ("akeso-tracker linear stage at mid-envelope: sense curve, bandwidth, "
             "output impedance, sense lag")
    return linear_circuit(title, code, supply) + "\n" + control


def noise_deck(code, supply):
    title = "akeso-tracker linear stage output noise at idle"
    return (linear_circuit(title, code, supply) + "\n"
            + NOISE_CONTROL.format(low=NOISE_BAND[0], high=NOISE_BAND[1]))


def noise_vrms(log):
    """Integrated output noise from the log of the noise deck.

    The kit's fully-on g5v0d10v5 NMOS can give negative noise, so the
    negative device terms must stay a small part of the total.
    """
    total = None
    negative = 0.0
    for line in log.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("onoise_total"):
            continue
        value = float(words[2])
        if words[0] == "onoise_total":
            total = value
        elif value < 0 and not words[0].endswith(("_thermal", "_1overf")) \
                and words[0].rsplit(".", 1)[-1] not in NOISE_PARTS:
            negative += value
    if total is None or not math.isfinite(total) or total <= 0:
        raise MeasurementError(f"the integrated output noise reads {total}")
    if -negative > 0.01 * total:
        raise MeasurementError(f"negative device noise of {negative:g} V2 against {total:g} V2")
    return math.sqrt(total), negative


def quiescent_gates(tables):
    """VGPQ and VGNQ at idle, from the sense sweep."""
    current = np.concatenate([table["current"] for table in tables])
    order = np.argsort(current)
    return tuple(float(np.interp(0.0, current[order],
                                 np.concatenate([table[name] for table in tables])[order]))
                 for name in ("v(xdut.xcore.vgpq)", "v(xdut.xcore.vgnq)"))


def sense_curve(tables, span=SWEEP_SPAN):
    """Output current and S, in rising current, with S falling throughout."""
    current = np.concatenate([table["current"] for table in tables])
    sense = np.concatenate([table["sense"] for table in tables])
    order = np.argsort(current)
    current, sense = current[order], sense[order]
    if current.size < 20 or current[0] > -0.9 * span or current[-1] < 0.9 * span:
        raise MeasurementError(f"the sense sweep covers {current[0]:g} to {current[-1]:g} A")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("the sense sweep repeats a current")
    if np.any(np.diff(sense) >= 0):
        raise MeasurementError("S does not fall throughout as the stage sources more")
    return current, sense


def sense_shifts(curve, sides, references=SIDE_REFERENCES):
    """S at the other VOUT less S at mid-envelope, on the mid curve's currents near idle.

    Returns the VOUT rows in rising order with a zero row at mid-envelope, the
    currents, and the shifts row by row.
    """
    current, sense = curve
    grid = current[np.abs(current) <= SIDE_SPAN * 0.9]
    if grid.size < 5:
        raise MeasurementError(f"the mid-envelope curve has {grid.size} points within "
                               f"{0.9 * SIDE_SPAN:g} A of idle")
    rows = {2 * REFERENCE: np.zeros(grid.size)}
    for reference, (side_current, side_sense) in zip(references, sides):
        if side_current[0] > grid[0] or side_current[-1] < grid[-1]:
            raise MeasurementError(f"the curve at VOUT {2 * reference:g} V covers "
                                   f"{side_current[0]:g} to {side_current[-1]:g} A only")
        rows[2 * reference] = np.interp(grid, side_current, side_sense) - np.interp(grid, current, sense)
    vout = sorted(rows)
    return tuple(vout), tuple(float(value) for value in grid), tuple(
        float(value) for volts in vout for value in rows[volts])


def bandwidth_hz(table):
    """-3 dB point of the closed loop, from its gain at the first point."""
    frequency, gain = np.asarray(table["frequency"]), np.asarray(table["gain"])
    level = gain / gain[0]
    below = np.nonzero(level < 10 ** (-3 / 20))[0]
    if frequency[0] > 2e3 or below.size == 0:
        raise MeasurementError("the closed-loop gain never falls 3 dB")
    k = below[0]
    if k == 0:
        raise MeasurementError("the closed-loop gain starts below its own level")
    # interpolate on log frequency
    fraction = (10 ** (-3 / 20) - level[k - 1]) / (level[k] - level[k - 1])
    return float(10 ** (math.log10(frequency[k - 1])
                        + fraction * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))))


def impedance_points(table):
    """Frequency, resistance and reactance at each fitting frequency."""
    frequency = np.asarray(table["frequency"])
    chosen = []
    for target in IMPEDANCE_FREQUENCIES:
        nearest = int(np.argmin(np.abs(np.log(frequency / target))))
        if abs(frequency[nearest] / target - 1) > 0.03:
            raise MeasurementError(f"no impedance point near {target:g} Hz")
        chosen.append(nearest)
    return [(float(frequency[k]), float(table["resistance"][k]), float(table["reactance"][k]))
            for k in chosen]


# The fit weighs each point by 1/|Z|, so the small real part at 1 MHz, which
# sets R0, counts as much as the 20 MHz point. Its pole is searched on a grid
# and then by golden section, since R0 and L are linear for a given pole.
IMPEDANCE_FIT_LIMIT = 0.05
LONGEST_POLE_S = 50e-9


def impedance_model(frequency, resistance, inductance, pole):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return resistance + s * inductance / (1 + s * pole)


def fit_for_pole(frequency, measured, pole):
    """R0 and L by weighted least squares for a given pole, and the rms relative residual."""
    s = 2j * math.pi * frequency
    weight = 1 / np.abs(measured)
    columns = np.stack([np.ones_like(s), s / (1 + s * pole)], axis=1) * weight[:, None]
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(measured * weight).real, (measured * weight).imag])
    (resistance, inductance), *_ = np.linalg.lstsq(matrix, target, rcond=None)

    # The loop's resistance at low frequency is a few tens of milliohms and
    # can fit slightly below zero; it is held at zero and L fitted alone.
    if resistance < 0:
        resistance = 0.0
        (inductance,), *_ = np.linalg.lstsq(matrix[:, 1:], target, rcond=None)
    residual = np.abs(impedance_model(frequency, resistance, inductance, pole) - measured) * weight
    return float(resistance), float(inductance), float(np.sqrt(np.mean(residual ** 2)))


def output_impedance(table):
    """R0, L and tau of R0 + sL / (1 + s tau) fitted to the output impedance.

    Returns the three and the rms residual relative to |Z|; a fit that
    misses by more than IMPEDANCE_FIT_LIMIT is refused.
    """
    frequency, resistance, reactance = (np.array(column) for column in zip(*impedance_points(table)))
    measured = resistance + 1j * reactance
    if np.any(np.abs(measured) == 0) or not np.all(np.isfinite(measured)):
        raise MeasurementError("the output impedance holds a zero or non-finite point")

    # coarse grid, then golden section around its best point
    poles = np.concatenate([[0.0], np.geomspace(1e-12, LONGEST_POLE_S, 120)])
    errors = [fit_for_pole(frequency, measured, pole)[2] for pole in poles]
    best = int(np.argmin(errors))
    low, high = poles[max(best - 1, 0)], poles[min(best + 1, poles.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit_for_pole(frequency, measured, left)[2] <= fit_for_pole(frequency, measured, right)[2]:
            high = right
        else:
            low = left
    pole = 0.5 * (low + high)
    resistance, inductance, residual = fit_for_pole(frequency, measured, pole)
    if errors[best] < residual:
        pole = float(poles[best])
        resistance, inductance, residual = fit_for_pole(frequency, measured, pole)

    if residual > IMPEDANCE_FIT_LIMIT:
        raise MeasurementError(f"R0 + sL / (1 + s tau) misses the output impedance by "
                               f"{100 * residual:.1f} % rms, above {100 * IMPEDANCE_FIT_LIMIT:g} %")
    if inductance <= 0:
        raise MeasurementError(f"the output impedance fits a negative inductance of {inductance:g} H")
    return resistance, inductance, float(pole), residual


def impedance_table(idle, tables, currents=IMPEDANCE_CURRENTS):
    """Stage current, L and tau of the output impedance at idle and at each current.

    idle is the (R0, L, tau) fit at idle, tables the impedance tables at the
    given currents, in order.
    """
    if len(tables) != len(currents):
        raise MeasurementError(f"{len(tables)} impedance tables for {len(currents)} currents")
    points = [(0.0, idle[1], idle[2])]
    for current, table in zip(currents, tables):
        _, inductance, pole, _ = output_impedance(table)
        points.append((float(current), inductance, pole))
    points.sort()
    return tuple(tuple(column) for column in zip(*points))


def sense_lag_s(table, curve, ramp):
    """Delay of S behind the static sense curve at idle, mean of both ramps."""
    time = np.asarray(table["time"])
    pushed = np.interp(time, [t for t, _ in ramp], [value for _, value in ramp])
    current = np.asarray(table["current"]) - pushed
    sense = np.asarray(table["sense"])
    idle_sense = float(np.interp(0.0, *curve))
    lags = []
    for rising_current in (False, True):
        when_current = measure.crossings(time, current, 0.0, rising_current)
        when_sense = measure.crossings(time, sense, idle_sense, not rising_current)
        if when_current.size != 1 or when_sense.size < 1:
            raise MeasurementError("the sense lag ramp crossed idle "
                                   f"{when_current.size} and {when_sense.size} times")
        later = when_sense[when_sense > when_current[0] - 20e-9]
        if later.size == 0:
            raise MeasurementError("S never crossed its idle level on the ramp")
        lags.append(float(later[0] - when_current[0]))
    return lags


# ---------------------------------------------------------------------------
# Quiescent current
# ---------------------------------------------------------------------------

QUIESCENT_DECK = """\
akeso-tracker quiescent current, switcher idle

{preamble}

{supplies}

* reference through 50 ohm, EN rising after the operating point
vref_s  vref_s  0 {reference}
rref    vref_s  vref 50
ven_s   en_s    0 pwl(0 0 100n 0 102n {{vdd}})
ren     en_s    en    1k
rswen   swen    0     1k
rtest   test    0     1k
rtsel   tsel    0     1k
ratest  atest   0     1k
{trim}

* macro with the coil and no load
xdut vdd pvdd vss pgnd vref vout lx en swen trim3 trim2 trim1 trim0 test tsel atest tout akeso
lcoil   lx      coil_r  {coil_h}
rcoil   coil_r  vout    {coil_ohm}
ctout   tout    0       50f

.control
set num_threads=1
save i(vsup_core) i(vsup_power) v(vout)
tran 5n 10u 0 5n
let icore = 1
let ipower = 1
let vout_v = -1
meas tran icore avg i(vsup_core) from=5u to=10u
meas tran ipower avg i(vsup_power) from=5u to=10u
meas tran vout_v avg v(vout) from=5u to=10u
if icore >= 0 | ipower > 0 | vout_v < 0
  echo quiescent: a measure failed
  quit 1
end
let quiescent_a = -(icore + ipower)
print quiescent_a vout_v
.endc
.end
"""


def quiescent_deck(code):
    trim = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        trim.append(f"vtrim{bit}  trim{bit}_s 0 {level}")
        trim.append(f"rtrim{bit}  trim{bit}_s trim{bit} 1k")
    return QUIESCENT_DECK.format(preamble=ngspice.preamble(), supplies=SUPPLIES,
                                 reference=REFERENCE, trim="\n".join(trim),
                                 coil_h=COIL_H, coil_ohm=COIL_OHM)


def printed(log, name):
    """The value of a name printed by a deck as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise MeasurementError(f"the deck printed no {name}")
    return measure.finite(float(found[-1]), name)


# ---------------------------------------------------------------------------
# Comparators after the trim, with the driver and the arrays
# ---------------------------------------------------------------------------
# S is split equally between the two output gates around their quiescent
# levels. The gates are driven through 500 ohm (about 5 pF at 100 MHz) and
# the replicas, which are high-impedance diode nodes, through 10 kohm.

COMPARATOR_CIRCUIT = """\
{title}

{preamble}

{supplies}

* bias cell, with the linear stage's bias leg as its load
xbias   vdd vss en bgood ib_lin ib sense_dac bias
xdlin   ib_lin ib_lin vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

{pins}
vref_s  vref_s  0 0.9
rref    vref_s  vref  100

* sense signal on the gates
vsense  s 0 {sense_source}
bvgp    vgp_s  0 v = {vgpq} + 0.5 * v(s)
bvgn    vgn_s  0 v = {vgnq} + 0.5 * v(s)
rvgp    vgp_s  vgp  500
rvgn    vgn_s  vgn  500
rvgpq   vgpq_s vgpq 10k
rvgnq   vgnq_s vgnq 10k
cvgpq   vgpq   vss  0.2p
cvgnq   vgnq   vss  0.2p
vvgpq   vgpq_s 0    {vgpq}
vvgnq   vgnq_s 0    {vgnq}

* comparators, driver and arrays, with the top level's wire loads
xsense  vdd vss vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1 trim0
+       ib sense_dac hs_p hs_n ls_p ls_n tout sense
xdriver vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp driver
xpower  pvdd pgnd vss gp gn lx vout damp power
ctout   tout  vss  50f
cw_lx   lx    pgnd 1.5p
cw_gp   gp    pgnd 0.4p
cw_gn   gn    pgnd 0.3p
cw_vgp  vgp   vss  60f
cw_vgn  vgn   vss  60f
cw_hs   hs_p  hs_n 10f
cw_ls   ls_p  ls_n 10f

* coil current at mid-envelope, while switching, into the PA held at its level
icoil   lx     vout   {coil_current}
rload   vout   0      {load}
vpa     pa     0      {pa}
rpa     pa     vout   0.5
"""

SWEEP_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vgp) v(vgn) v(vgpq) v(vgnq) v(hs_p) v(hs_n) v(ls_p) v(ls_n)
tran 2n {stop} 0 2n
let sense = v(vgp) - v(vgpq) + v(vgn) - v(vgnq)
let hs_release = v(hs_n) - v(hs_p)
let ls_request = v(ls_p) - v(ls_n)
wrdata trips.dat sense hs_release ls_request
.endc
.end
"""

STEP_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vgp) v(vgn) v(vgpq) v(vgnq) v(lx) {pmos} {nmos}
tran 0.1n {stop} 0 0.1n
let sense = v(vgp) - v(vgpq) + v(vgn) - v(vgnq)
wrdata delays.dat sense {pmos} {nmos} v(lx)
.endc
.end
"""

PMOS_ARRAY = "@m.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"
NMOS_ARRAY = "@m.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"

# The sweep runs at 0.05 mV/ns, so a 5 ns comparator delay moves a trip by
# 0.25 mV, and it reaches 0.5 V either way first to set both comparators.
TRIP_SPAN = (-0.04, 0.08)
TRIP_RATE = 0.05e6
COIL_CURRENT = 2 * REFERENCE / LOAD_OHM
# S runs past each trip for as long as the coil takes to move the stage's
# current this far, longer than the loop delay
OVERRUN_S = 40e-9

# The NMOS array's channel conducts in reverse beside its body diode whenever
# LX lies below PGND, so with the coil's current leaving LX its channel
# current crosses 5 mA at the PMOS array's edges instead of its own. Its own
# edges are therefore timed with the coil's current entering LX, and the
# PMOS array's with it leaving.
EDGE_COIL_CURRENT = {"pmos": COIL_CURRENT, "nmos": -COIL_CURRENT}


def sweep_points():
    low, high = TRIP_SPAN
    ramp = (high - low) / TRIP_RATE
    times = [0, 0.3e-6, 0.6e-6, 0.6e-6 + ramp, 0.9e-6 + ramp, 1.2e-6 + ramp,
             1.5e-6 + ramp, 1.5e-6 + 2 * ramp, 1.8e-6 + 2 * ramp]
    values = [-0.5, -0.5, low, high, 0.5, 0.5, high, low, -0.5]
    return list(zip(times, values))


def comparator_circuit(title, code, gates, sense_source, coil_current, pa=2 * REFERENCE):
    """The comparator circuit, with the switcher on wherever the coil carries current."""
    return COMPARATOR_CIRCUIT.format(
        title=title, preamble=ngspice.preamble(), supplies=SUPPLIES,
        pins=pins(code, coil_current != 0), sense_source=sense_source,
        vgpq=f"{gates[0]:.6g}", vgnq=f"{gates[1]:.6g}", coil_current=f"{coil_current:g}",
        load=LOAD_OHM, pa=f"{pa:g}")


def sweep_deck(code, gates, pa=2 * REFERENCE):
    points = sweep_points()
    title = "akeso-tracker comparator trips on S after the trim, switcher held off"
    return (comparator_circuit(title, code, gates, pwl(points), 0, pa) + "\n"
            + SWEEP_CONTROL.format(stop=pwl_stop(points)))


def trip_levels(table):
    """S at the four comparator trips of the slow sweep, as (hs_on, hs_off, ls_on, ls_off)."""
    time = np.asarray(table["time"])
    sense = np.asarray(table["sense"])
    levels = []
    for name, rising in (("hs_release", False), ("hs_release", True),
                         ("ls_request", True), ("ls_request", False)):
        when = measure.crossings(time, table[name], 0.0, rising)
        # inside the slow ramps, past the first 0.5 V excursions
        low, high = TRIP_SPAN
        when = when[(np.interp(when, time, sense) > low) & (np.interp(when, time, sense) < high)]
        if when.size != 1:
            raise MeasurementError(f"{name} crossed zero {when.size} times "
                                   f"{'rising' if rising else 'falling'} on the slow ramp")
        levels.append(float(np.interp(when[0], time, sense)))
    hs_on, hs_off, ls_on, ls_off = levels
    if not (hs_on < hs_off and ls_off < ls_on):
        raise MeasurementError(f"trips without hysteresis: HS {hs_on:g} and {hs_off:g}, "
                               f"LS {ls_on:g} and {ls_off:g}")
    return tuple(levels)


def current_at(curve, level):
    """Stage current at which the sense curve reads a given S."""
    current, sense = curve
    return float(np.interp(level, sense[::-1], current[::-1]))


def step_points(curve, trips, supply):
    """S against time as the coil moves the stage's current across all four trips.

    The current falls at the PMOS phase's coil slope from deep in the PMOS
    phase to deep in the NMOS phase, then returns at the NMOS phase's slope.
    """
    hs_on, hs_off, ls_on, ls_off = trips
    vout = 2 * REFERENCE
    down = (supply - vout) / COIL_H
    up = vout / COIL_H
    high = max(current_at(curve, hs_on), current_at(curve, hs_off)) + up * OVERRUN_S
    low = min(current_at(curve, ls_on), current_at(curve, ls_off)) - down * OVERRUN_S
    start, hold = 100e-9, 150e-9
    fall = (high - low) / down
    rise = (high - low) / up
    current_points = [(0, high), (start, high), (start + fall, low), (start + fall + hold, low),
                      (start + fall + hold + rise, high), (start + fall + 2 * hold + rise, high)]
    times = np.concatenate([np.linspace(a[0], b[0], 2 if a[1] == b[1] else 200)[:-1]
                            for a, b in zip(current_points, current_points[1:])]
                           + [[current_points[-1][0]]])
    currents = np.interp(times, [t for t, _ in current_points], [i for _, i in current_points])
    sense = np.interp(currents, *curve)
    return list(zip(times, sense)), current_points


def step_deck(code, gates, points, array):
    title = (f"akeso-tracker comparator and driver delays to the {array.upper()} array "
             "at the loop's slope of S")
    return (comparator_circuit(title, code, gates, pwl(points), EDGE_COIL_CURRENT[array]) + "\n"
            + STEP_CONTROL.format(stop=pwl_stop(points), pmos=PMOS_ARRAY, nmos=NMOS_ARRAY))


def switch_delays(table, trips, current_points, array):
    """Delays from S crossing each trip to one array's channel current crossing 5 mA."""
    time = np.asarray(table["time"])
    sense = np.asarray(table["sense"])
    current = np.abs(np.asarray(table[PMOS_ARRAY if array == "pmos" else NMOS_ARRAY]))
    hs_on, hs_off, ls_on, ls_off = trips
    turn = current_points[2][0]                   # S turns from rising to falling
    if array == "pmos":
        cases = [("pmos_off", hs_off, True, False), ("pmos_on", hs_on, False, True)]
    else:
        cases = [("nmos_on", ls_on, True, True), ("nmos_off", ls_off, False, False)]
    delays = {}
    for name, level, sense_rising, current_rising in cases:
        span = (time < turn) if sense_rising else (time >= turn)
        crossing = measure.crossings(time[span], sense[span], level, sense_rising)
        if crossing.size != 1:
            raise MeasurementError(f"S crossed the {name} trip {crossing.size} times")
        after = time >= crossing[0]
        edges = measure.crossings(time[after], current[after], ON_CURRENT, current_rising)
        if edges.size == 0:
            raise MeasurementError(f"the {name} edge never crossed 5 mA after its trip")
        delays[f"{name}_delay_s"] = float(edges[0] - crossing[0])
    return delays


def lx_rise_s(table, current_points):
    """LX rising from 10 to 90 % of its swing as the PMOS array turns on hard from the diode."""
    time = np.asarray(table["time"])
    lx = np.asarray(table["v(lx)"])
    span = time >= current_points[2][0]
    time, lx = time[span], lx[span]
    low, high = float(lx.min()), float(lx[-1])
    if not (low < 0 < high):
        raise MeasurementError(f"LX runs from {low:g} to {high:g} V, not from the diode to the supply")
    start = measure.crossings(time, lx, low + 0.1 * (high - low), True)
    stop = measure.crossings(time, lx, low + 0.9 * (high - low), True)
    if start.size == 0 or stop.size == 0 or stop[0] < start[0]:
        raise MeasurementError("the LX edge at the PMOS array's turn-on was not found")
    return float(stop[0] - start[0])
