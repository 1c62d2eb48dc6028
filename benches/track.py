#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# track.py  Whole modulator tracking a 1 MHz envelope
# -----------------------------------------------------------------------------

import argparse
import sys

from akeso import measure, ngspice, oxide, tracking
from akeso.trim import TrimError


def main():
    parser = argparse.ArgumentParser(description="whole modulator tracking a 1 MHz envelope")
    parser.add_argument("--hs-shift", type=float, default=0.0, metavar="VOLTS",
                        help="threshold shift of one HS input device in the tracking run "
                             "(schematic sense cell only)")
    parser.add_argument("--code", type=int, choices=range(16), metavar="CODE",
                        help="trim code to run at, in place of the search at 27 C")
    parser.add_argument("--frequency", type=float, default=tracking.FREQUENCY, metavar="HZ",
                        help="envelope frequency, at least 0.5 MHz to fill the window")
    arguments = parser.parse_args()
    if arguments.frequency < 0.5e6:
        parser.error("the 2 us window needs an envelope of at least 0.5 MHz")

    folder = ngspice.run_folder()
    supply = ngspice.supply_volts()
    code = arguments.code
    if code is None:
        code = tracking.trim_at_27c(folder, supply)
    stress = oxide.of_this_run()
    core = oxide.core_of_this_run()
    record = tracking.simulate(code, folder, arguments.hs_shift, arguments.frequency, stress,
                               core)
    results = tracking.figures(record, supply)

    peaks = tracking.oxide_peaks(record, stress)
    stress.write(folder / "oxide.csv", peaks)
    results["oxide_peak_v"] = max(peaks.values())
    core_peaks = tracking.oxide_peaks(record, core)
    core.write(folder / "core_oxide.csv", core_peaks)
    results["core_oxide_peak_v"] = max(core_peaks.values())

    results["code"] = code
    for name, value in results.items():
        print(f"{name} = {measure.finite(float(value), name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError, oxide.NetlistError,
            TrimError) as error:
        print(f"track: {error}", file=sys.stderr)
        sys.exit(1)
