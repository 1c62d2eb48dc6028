#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# fake_ngspice.py  Model comparator that answers trim ramp decks
# -----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

LS_BASE_MV  = 5.0
STEP_MV     = 4.0
HS_MV       = -2.0
HYSTERESIS  = 10.0
VDD         = 5.0


def value(deck, name):
    match = re.search(rf"^{name}\s+\S+\s+0\s+(\S+)", deck, re.MULTILINE)
    return float(match.group(1))


def main():
    mode = os.environ.get("FAKE_NGSPICE", "comparator")
    if mode == "fail":
        print("Error: simulation aborted")
        return 1
    if mode == "nodata":
        return 0

    deck = Path(sys.argv[-1]).read_text()
    from_state = re.search(r"^tran\s.*\suic$", deck, re.MULTILINE) is not None
    if mode == "fail_from_state" and from_state:
        print("tran simulation(s) aborted")
        return 1
    if mode == "fail_gmin" and re.search(r"^optran 1 1 ", deck, re.MULTILINE):
        print("Error: The operating point could not be simulated successfully.")
        return 1
    code = sum(int(value(deck, f"vtrim{bit}") > VDD / 2) << bit for bit in range(4))
    hs = value(deck, "vtsel") > VDD / 2
    vref = value(deck, "vvref")
    points = [float(word) for word in re.search(r"pwl\(([^)]*)\)", deck).group(1).split()]
    times, levels = points[0::2], points[1::2]
    stop = float(re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE).group(1))
    probes = re.search(r"^wrdata\s+\S+\s+(.*)$", deck, re.MULTILINE).group(1).split()

    # comparator with hysteresis on a fine time grid
    time = np.linspace(0.0, stop, 4001)
    atest = np.interp(time, times, levels)
    centre = vref + (HS_MV if hs else LS_BASE_MV + STEP_MV * code) / 1000.0
    half = HYSTERESIS / 2000.0
    state, tout = False, []
    for level in atest:
        if not state and level > centre + half:
            state = True
        elif state and level < centre - half:
            state = False
        tout.append(VDD if state else 0.0)
    if mode == "stuck":
        tout = [0.0] * len(tout)

    # bias output currents, flowing out of the PMOS drains
    bias = np.full_like(time, -2e-6)
    if mode == "drift":
        bias = bias * (1 + 0.01 * time / stop)

    columns = {"v(atest)": atest, "v(tout)": np.array(tout)}
    table = [time] + [bias if probe.startswith("@m") else columns.get(probe, np.zeros_like(time))
                      for probe in probes]
    np.savetxt("ramp.txt", np.column_stack(table))

    if re.search(r"^wrnodev\s", deck, re.MULTILINE):
        Path("state.ic").write_text(f"* state at {stop:g}\n.ic v(atest) = {atest[-1]:g}\n"
                                    f".ic v(tout) = {tout[-1]:g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
