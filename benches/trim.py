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
from akeso.trim import HS, LS, Trimmer, dac_steps  # noqa: E402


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
    temp = os.environ.get("SIGNOFF_TEMP")

    # search at 27 C
    at_27 = NgspiceTester(workdir, header, netlists, top, vdd, temp=27, tag="search")
    result = Trimmer(at_27).trim()
    log(f"trim: corner {corner} seed {seed or '-'} code {result.code}, offsets "
        + ", ".join(f"{code}: {value:.2f}" for code, value in sorted(result.offsets.items())))

    # DAC step at 27 C on the same part. Its rows are judged at the nominal
    # corners only, so the mismatch samples leave it out to save their ramps.
    steps = None
    if not seed:
        offsets = Trimmer(at_27).step_offsets(result.offsets)
        steps = dac_steps(offsets)
        log("trim: step offsets "
            + ", ".join(f"{code}: {value:.2f}" for code, value in sorted(offsets.items())))

    # Switcher enabled throughout, which test mode must hold off. This ramp
    # powers up with SWEN high rather than start from the search's state, so
    # no latch is carried over from SWEN low. Gmin stepping fails on about
    # half of these decks in the mismatch run, so the transient operating
    # point comes first.
    with_swen = NgspiceTester(workdir, header, netlists, top, vdd, temp=27, swen=True, tag="swen",
                              transient_first=True)
    with_swen.set_code(result.code)
    with_swen.select(LS)
    record = with_swen.ramp(*Trimmer(with_swen).window(result.offset_trimmed_mv))
    log(f"trim: SWEN high run in {record.extra['folder']}")

    # Check at the corner's own temperature. At 27 C the search already
    # ramped LS at this code on the same deck, so its figures stand for the
    # LS check, and the part stays powered from the search into the HS ramp.
    same_temperature = temp is not None and float(temp) == 27
    at_corner = Trimmer(NgspiceTester(workdir, header, netlists, top, vdd, tag="corner",
                                      state=at_27.state if same_temperature else None))
    if same_temperature:
        offset, hysteresis = result.offset_trimmed_mv, result.hysteresis_mv
        log(f"trim: corner at 27 C, LS check taken from the search at code {result.code}")
    else:
        offset, hysteresis = at_corner.measure(LS, result.code, result.offset_trimmed_mv)
    hs_offset, _ = at_corner.measure(HS, result.code)

    testers = (at_27, with_swen, at_corner.tester)
    log(f"trim: bias at each ramp's start within {100 * max(t.bias_error for t in testers):.4f} % "
        f"of its end, {sum(t.restarts for t in testers)} ramps repeated with another start")

    figures = [("offset_untrimmed_mv", result.offset_untrimmed_mv),
               ("offset_trimmed_mv",   offset),
               ("code",                result.code),
               ("hs_offset_mv",        hs_offset),
               ("hysteresis_mv",       hysteresis),
               ("lx_test_swing_v",     record.extra["lx_swing_v"]),
               ("test_supply_ma",      record.extra["supply_ma"]),
               ("test_switcher_ma",    record.extra["switcher_ma"])]
    if steps is not None:
        figures += [("offset_code0_mv",  offsets[0]),
                    ("dac_step_mv",      steps["full"]),
                    *[(f"dac_step_bit{bit}_mv", steps[f"bit{bit}"]) for bit in range(4)],
                    ("dac_step_low_mv",  steps["low"]),
                    ("dac_step_high_mv", steps["high"])]
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
