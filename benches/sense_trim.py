#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sense_trim.py  Trim search and offset check on the sense cell alone
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akeso.ngspice import SimulationError  # noqa: E402
from akeso.sense_tester import SenseTester  # noqa: E402
from akeso.trim import HS, LS, Trimmer, TrimError  # noqa: E402

LOAD = ROOT / "build" / "driver.spice"


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        log("sense_trim: " + ", ".join(missing) + " not set")
        return 2

    header = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}"]
    sense = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "sense_trim"
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        # search at 27 C
        at_27 = SenseTester(workdir, header, sense, LOAD, vdd, temp=27, tag="search")
        result = Trimmer(at_27).trim()
        log(f"sense_trim: corner {corner} code {result.code}, offsets "
            + ", ".join(f"{code}: {value:.2f}" for code, value in sorted(result.offsets.items())))

        # check at the corner temperature
        at_corner = Trimmer(SenseTester(workdir, header, sense, LOAD, vdd, tag="corner"))
        offset, hysteresis = at_corner.measure(LS, result.code, result.offset_trimmed_mv)
        hs_offset, _ = at_corner.measure(HS, result.code)
    except (SimulationError, TrimError) as error:
        log(f"sense_trim: corner {corner}: {error}; runs in {workdir}")
        return 1

    figures = [("offset_trimmed_mv",   offset),
               ("offset_untrimmed_mv", result.offset_untrimmed_mv),
               ("code",                result.code),
               ("hs_offset_mv",        hs_offset),
               ("hysteresis_mv",       hysteresis)]
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
