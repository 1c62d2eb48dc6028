#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim.py  Trim search at 27 C, offset check at the corner
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akeso.ngspice_tester import NgspiceTester  # noqa: E402
from akeso.trim import HS, LS, Trimmer  # noqa: E402


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        log("trim: " + ", ".join(missing) + " not set")
        return 2

    header = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}"]
    netlists = [os.environ["SIGNOFF_NETLIST"]]
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "trim"
    vdd = float(os.environ.get("SIGNOFF_VDD", "5.0"))
    top = ROOT / "spice" / "akeso.spice"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")

    # search at 27 C
    at_27 = NgspiceTester(workdir, header, netlists, top, vdd, temp=27, tag="search")
    result = Trimmer(at_27).trim()
    log(f"trim: corner {corner} seed {seed or '-'} code {result.code}, offsets "
        + ", ".join(f"{code}: {value:.2f}" for code, value in sorted(result.offsets.items())))

    # switcher enabled throughout, which test mode must hold off
    with_swen = NgspiceTester(workdir, header, netlists, top, vdd, temp=27, swen=True, tag="swen")
    with_swen.set_code(result.code)
    with_swen.select(LS)
    record = with_swen.ramp(*Trimmer(with_swen).window(result.offset_trimmed_mv))
    log(f"trim: SWEN high run in {record.extra['folder']}")

    # check at the corner's own temperature
    at_corner = Trimmer(NgspiceTester(workdir, header, netlists, top, vdd, tag="corner"))
    offset, hysteresis = at_corner.measure(LS, result.code, result.offset_trimmed_mv)
    hs_offset, _ = at_corner.measure(HS, result.code)

    figures = [("offset_untrimmed_mv", result.offset_untrimmed_mv),
               ("offset_trimmed_mv",   offset),
               ("code",                result.code),
               ("hs_offset_mv",        hs_offset),
               ("hysteresis_mv",       hysteresis),
               ("lx_test_swing_v",     record.extra["lx_swing_v"]),
               ("test_supply_ma",      record.extra["supply_ma"]),
               ("test_switcher_ma",    record.extra["switcher_ma"])]
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
