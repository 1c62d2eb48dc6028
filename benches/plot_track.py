#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_track.py  Waveform plot of one tracking run
# -----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from akeso import ngspice

COLUMNS = ["time", "v(env)", "v(vout)", "v(lx)", "i(lcoil)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", type=pathlib.Path, help="track.dat of a track run")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    arguments = parser.parse_args()
    record = ngspice.read_table(arguments.record, COLUMNS)
    time = 1e6 * record["time"]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5))
    axes[0].plot(time, record["v(env)"], label="VREF source")
    axes[0].plot(time, record["v(vout)"], label="VOUT")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, record["v(lx)"], linewidth=0.5)
    axes[1].set_ylabel("LX (V)")
    axes[2].plot(time, 1e3 * record["i(lcoil)"], linewidth=0.8)
    axes[2].set_ylabel("coil (mA)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=110)
    print(f"wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
