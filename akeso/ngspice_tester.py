# -----------------------------------------------------------------------------
# ngspice_tester.py  Trim tester on the whole macro in ngspice
# -----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np

from .ngspice import SimulationError
from .trim import HS, RampRecord, Tester

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

RAMP_RATE   = 0.1e6    # V/s, 0.1 mV/ns; the delay cancels in the trip-point centre
SETTLE      = 0.3e-6   # s, from a settled operating point or state
MAX_STEP    = 10e-9    # s, 1 mV of ATEST, with the crossing interpolated
TOUT_LOAD   = 2e-12    # F, tester probe
SOURCE_R    = 100      # ohm, tester source impedance of VREF and ATEST
COIL        = 4.7e-6   # H
COIL_R      = 1.0      # ohm
LOAD_R      = 25.0     # ohm
BIAS_ERROR  = 0.001    # bias current at the ramp's start against its end, relative

# Operating points of a ramp from zero, tried in turn. Newton and gmin
# stepping converge on most decks. The zero step of the first entry stops
# ngspice from going on to its transient operating point, which can fail on
# a latch in the driver with a time step too small when it starts from a
# failed gmin run. The second entry runs that transient (10 us with the
# supplies on) from zero. Source stepping is left out, because it has never
# converged here and costs about 2200 iterations.
OP_FROM_ZERO = ["optran 1 1 0 0 10u 0",
                "optran 0 0 0 100n 10u 0"]

STATE_FILE   = "state.ic"

# bias cell outputs to the DAC and the comparators
BIAS_PROBES = {
    "ib_dac":   ["@m.xdut.xcore.xbias.xmodp.msky130_fd_pr__pfet_g5v0d10v5[id]",
                 "@m.xdut.xcore.xbias.xmodc.msky130_fd_pr__pfet_g5v0d10v5[id]"],
    "ib_sense": ["@m.xdut.xcore.xbias.xmosp.msky130_fd_pr__pfet_g5v0d10v5[id]",
                 "@m.xdut.xcore.xbias.xmosc.msky130_fd_pr__pfet_g5v0d10v5[id]"],
}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


# -----------------------------------------------------------------------------
# Tester
# -----------------------------------------------------------------------------

class NgspiceTester(Tester):
    """Drives the macro through its test pins, one ngspice run a ramp.

    header is the list of deck lines that load models and set {vdd};
    netlists are the cell netlists to include ahead of the top level.
    temp, where given, is written after the header so that it overrides the
    header's own temperature.

    The part stays powered from one ramp to the next, as on a tester: every
    ramp after the first starts from the node voltages that the last one
    ended on (state, a file of .ic lines), with the new code and pins
    applied at t = 0, and skips the operating point. state may be handed
    over from another tester at the same temperature. A ramp that fails is
    repeated with the next start in turn: the state, then each operating
    point of OP_FROM_ZERO. transient_first skips gmin stepping, for a tester
    whose decks defeat it often.
    """

    probes = ["v(atest)", "v(tout)", "v(lx)", "i(vdd)", "i(vpvdd)",
              *[probe for pair in BIAS_PROBES.values() for probe in pair]]

    def __init__(self, workdir, header, netlists, top, vdd, temp=None, swen=False,
                 tag="ramp", state=None, transient_first=False):
        self.workdir = Path(workdir)
        self.header = list(header)
        self.netlists = [Path(n).resolve() for n in netlists]
        self.top = Path(top).resolve() if top is not None else None
        self.vdd = float(vdd)
        self.temp = temp
        self.swen = swen
        self.tag = tag
        self.code = 10
        self.vref = 0.9
        self.comparator = 0
        self.runs = 0
        self.state = state
        self.operating_points = OP_FROM_ZERO[1:] if transient_first else OP_FROM_ZERO
        self.restarts = 0
        self.bias_error = 0.0
        self.workdir.mkdir(parents=True, exist_ok=True)

    def set_code(self, code):
        if code not in range(16):
            raise ValueError(f"code {code} outside 0 to 15")
        self.code = code

    def apply_vref(self, volts):
        self.vref = float(volts)

    def select(self, comparator):
        self.comparator = comparator

    # -------------------------------------------------------------------------
    # Deck
    # -------------------------------------------------------------------------

    def deck(self, low, high, state=None, op=OP_FROM_ZERO[0]):
        stop = SETTLE + 2 * (high - low) / RAMP_RATE
        probes = " ".join(self.probes)

        lines = [f"akeso trim ramp, code {self.code}, tsel {int(self.comparator == HS)}"]
        lines += self.header
        if self.temp is not None:
            lines.append(f".temp {self.temp}")
        lines += self.circuit_lines(low, high)
        if state is not None:
            lines += ["* node voltages at the end of the last ramp", f".include {state}", ""]
        analysis = f"tran {MAX_STEP} {stop} 0 {MAX_STEP}"
        lines += [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"save {probes}",
            *([op, analysis] if state is None else [analysis + " uic"]),
            f"wrdata ramp.txt {probes}",
            f"wrnodev {STATE_FILE}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n", stop

    def circuit_lines(self, low, high):
        vdd = self.vdd
        bits = [vdd if self.code >> bit & 1 else 0.0 for bit in (3, 2, 1, 0)]
        tsel = vdd if self.comparator == HS else 0.0
        swen = vdd if self.swen else 0.0

        lines = [f".include {n}" for n in self.netlists]
        lines.append(f".include {self.top}")
        lines += [
            "",
            "* supplies and pins",
            "vdd    vdd    0 {vdd}",
            "vpvdd  pvdd   0 {vdd}",
            "ven    en     0 {vdd}",
            f"vswen  swen   0 {swen}",
            "vtest  test   0 {vdd}",
            f"vtsel  tsel   0 {tsel}",
            f"vtrim3 trim3  0 {bits[0]}",
            f"vtrim2 trim2  0 {bits[1]}",
            f"vtrim1 trim1  0 {bits[2]}",
            f"vtrim0 trim0  0 {bits[3]}",
            "",
            *self.tester_lines(low, high),
            "",
            "* coil and PA load as in the application",
            f"lcoil  lx   coil {COIL}",
            f"rcoil  coil vout {COIL_R}",
            f"rload  vout 0    {LOAD_R}",
            "",
            "xdut vdd pvdd 0 0 vref vout lx en swen trim3 trim2 trim1 trim0 test tsel atest tout akeso",
            "",
        ]
        return lines

    def tester_lines(self, low, high):
        ramp = (high - low) / RAMP_RATE
        stop = SETTLE + 2 * ramp
        return [
            "* tester sources",
            f"vvref  vref_s  0 {self.vref}",
            f"rvref  vref_s  vref  {SOURCE_R}",
            f"vatest atest_s 0 pwl(0 {low} {SETTLE} {low} {SETTLE + ramp} {high} {stop} {low})",
            f"ratest atest_s atest {SOURCE_R}",
            f"ctout  tout    0     {TOUT_LOAD}",
        ]

    # -------------------------------------------------------------------------
    # Run
    # -------------------------------------------------------------------------

    def ramp(self, low, high):
        self.runs += 1
        folder = self.workdir / f"{self.tag}_{self.runs:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        starts = [(self.state, None)] if self.state is not None else []
        starts += [(None, op) for op in self.operating_points]
        for attempt, (state, op) in enumerate(starts, 1):
            try:
                table = self.simulate(folder, low, high, state, op)
                break
            except SimulationError:
                if attempt == len(starts):
                    raise
                log = folder / "ramp.log"
                if log.exists():
                    log.replace(folder / f"attempt_{attempt}.log")
                self.restarts += 1
        self.state = self.save_state(folder)

        # keep only the ramp, after the settling time
        ramp = table[:, 0] >= SETTLE
        time = table[ramp, 0]
        columns = dict(zip(self.probes, table[ramp, 1:].T))
        extra = self.ramp_figures(time, columns)
        extra["folder"] = str(folder)
        self.bias_error = max(self.bias_error, extra.get("bias_error", 0.0))
        return RampRecord(columns["v(atest)"], columns["v(tout)"], self.vdd / 2, extra)

    def simulate(self, folder, low, high, state, op):
        text, stop = self.deck(low, high, state, op)
        (folder / "ramp.sp").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        data = folder / "ramp.txt"
        for old in (data, folder / STATE_FILE):
            if old.exists():
                old.unlink()

        env = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "ramp.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        logtext = (folder / "ramp.log").read_text(errors="replace")
        if status != 0:
            raise SimulationError(f"ngspice exited with {status} in {folder}")
        for marker in ("simulation(s) aborted", "Timestep too small", "singular matrix"):
            if marker in logtext:
                raise SimulationError(f"ngspice reported '{marker}' in {folder}")
        if not data.exists():
            raise SimulationError(f"ngspice wrote no data in {folder}")

        table = np.loadtxt(data)
        if table.ndim != 2 or table.shape[1] != len(self.probes) + 1 or table[-1, 0] < 0.999 * stop:
            raise SimulationError(f"ramp data in {folder} is incomplete")
        return table

    def save_state(self, folder):
        source = folder / STATE_FILE
        if not source.exists():
            return None
        lines = [line for line in source.read_text().splitlines() if line.startswith(".ic ")]
        if not lines:
            return None
        target = folder / "state.spice"
        target.write_text("\n".join(lines) + "\n")
        return target.resolve()

    def ramp_figures(self, time, columns):
        supply = -(columns["i(vdd)"] + columns["i(vpvdd)"])
        switcher = -columns["i(vpvdd)"]
        span = time[-1] - time[0]
        figures = {
            "lx_swing_v": float(np.ptp(columns["v(lx)"])),
            "supply_ma": 1000.0 * float(np.trapezoid(supply, time) / span),
            "switcher_ma": 1000.0 * float(np.trapezoid(switcher, time) / span),
        }

        # Bias settled by the ramp's start. ATEST is the same at both ends of
        # the record, whereas the comparator tails move the bias outputs by
        # 0.1 % in between.
        error = 0.0
        for name, pair in BIAS_PROBES.items():
            current = np.abs(sum(columns[probe] for probe in pair))
            if current[-1] <= 0:
                raise SimulationError(f"{name} carries no current")
            error = max(error, abs(current[0] - current[-1]) / current[-1])
        if error > BIAS_ERROR:
            raise SimulationError(f"bias still moves by {100 * error:.2f} % at the ramp's start")
        figures["bias_error"] = float(error)
        return figures
