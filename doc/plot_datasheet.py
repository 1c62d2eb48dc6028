#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_datasheet.py  Typical curves of the datasheet from doc/data
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100
OFFSET_LIMITS = (32.0, 48.0)
EFFICIENCY_SPAN = 6.0
ERROR_SPAN = 20.0


class TableError(Exception):
    pass


def read_table(path):
    """Rows of a whitespace table as dicts; a trailing reason may hold spaces."""
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise TableError(f"{path} holds no rows")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        words = line.split(maxsplit=len(names) - 1)
        if len(words) < len(names) - 1:
            raise TableError(f"{path}: short row '{line}'")
        rows.append(dict(zip(names, words)))
    return rows


def column(rows, name, only_passed=True):
    chosen = [row for row in rows if not only_passed or row.get("status", "ok") == "ok"]
    try:
        return np.array([float(row[name]) for row in chosen])
    except (KeyError, ValueError) as error:
        raise TableError(f"column {name}: {error}") from None


def failed(rows):
    return [row for row in rows if row.get("status", "ok") != "ok"]


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path, legend_axes=()):
    """Legends of the given axes go under the plot, clear of the points."""
    handles, labels = [], []
    for axes in legend_axes:
        more_handles, more_labels = axes.get_legend_handles_labels()
        handles += more_handles
        labels += more_labels
    if handles:
        figure.legend(handles, labels, fontsize=8, loc="lower center",
                      ncol=min(len(handles), 3), frameon=False)
        figure.tight_layout(rect=(0, 0.1, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def widen(axes, values, span):
    """Keep small changes from filling the whole axis."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < span:
        middle = (high + low) / 2
        low, high = middle - span / 2, middle + span / 2
    margin = 0.08 * (high - low)
    axes.set_ylim(low - margin, high + margin)


def twin_error_axis(axes, x, error, marker):
    right = axes.twinx()
    right.plot(x, error, marker, color="tab:red", label="tracking error")
    right.set_ylabel("tracking error (mV rms)", color="tab:red")
    right.tick_params(axis="y", colors="tab:red")
    widen(right, error, ERROR_SPAN)
    return right


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def plot_code(table, path):
    rows = read_table(table)
    code = column(rows, "code")
    figure, axes = new_axes()
    efficiency = column(rows, "efficiency_pct")
    axes.plot(code, efficiency, "o-", color="tab:blue")
    widen(axes, efficiency, EFFICIENCY_SPAN)
    axes.set_xlabel("trim code")
    axes.set_ylabel("efficiency (%)", color="tab:blue")
    axes.set_xticks(range(0, 16))
    twin_error_axis(axes, code, column(rows, "tracking_error_mv"), "s--")
    for row in failed(rows):
        axes.axvline(float(row["code"]), color="0.5", linestyle=":")
        axes.annotate("failed", (float(row["code"]), axes.get_ylim()[0]), rotation=90,
                      va="bottom", ha="right", fontsize=8, color="0.4")
    axes.set_title("Efficiency and tracking error against trim code, tt", fontsize=10)
    save(figure, path)


def points_and_model(x, efficiency, error, model, columns):
    """Transistor points, and the model's lines where its table is given."""
    figure, axes = new_axes()
    axes.plot(x, efficiency, "o", color="tab:blue", label="efficiency, transistors")
    right = twin_error_axis(axes, x, error, "s")
    right.lines[-1].set_label("tracking error, transistors")
    if model is not None:
        model_rows = read_table(model)
        model_x, model_efficiency, model_error = (column(model_rows, name) for name in columns)
        axes.plot(model_x, model_efficiency, "-", color="tab:blue", label="efficiency, model")
        right.plot(model_x, model_error, "--", color="tab:red", label="tracking error, model")
        efficiency = np.concatenate([efficiency, model_efficiency])
        error = np.concatenate([error, model_error])
    widen(axes, efficiency, EFFICIENCY_SPAN)
    widen(right, error, ERROR_SPAN)
    axes.set_ylabel("efficiency (%)", color="tab:blue")
    return figure, axes, right


def plot_supply(table, model, path):
    rows = read_table(table)
    supply = column(rows, "vdd_v")
    figure, axes, right = points_and_model(
        supply, column(rows, "efficiency_pct"), column(rows, "tracking_error_mv"), model,
        ("vdd_v", "model_efficiency_pct", "model_tracking_error_mv"))
    axes.set_xticks(supply)
    axes.set_xlabel("supply VDD = PVDD (V)")
    axes.set_title("Efficiency and tracking error against supply, tt process, 27 C",
                   fontsize=10)
    save(figure, path, (axes, right))


def plot_frequency(table, model, path):
    rows = read_table(table)
    frequency = column(rows, "frequency_mhz")
    figure, axes, right = points_and_model(
        frequency, column(rows, "efficiency_pct"), column(rows, "tracking_error_mv"), model,
        ("frequency_mhz", "efficiency_pct", "tracking_error_mv"))
    axes.set_xscale("log")
    ticks = [0.5, 1, 2, 4, 10, 20] if model is not None else [0.5, 1, 2, 4]
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.minorticks_off()
    axes.set_xlabel("envelope frequency (MHz)")
    axes.set_title("Efficiency and tracking error against envelope frequency, tt",
                   fontsize=10)
    save(figure, path, (axes, right))


def plot_loop_gain(table, path):
    rows = read_table(table)
    frequency = column(rows, "frequency_hz")
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    magnitude.semilogx(frequency, column(rows, "gain_db"), color="tab:blue")
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.semilogx(frequency, column(rows, "phase_deg"), color="tab:green")
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", color="0.88", linewidth=0.5)

    # crossover and margin read from the table itself
    gain = column(rows, "gain_db")
    below = np.flatnonzero(gain < 0)
    if below.size and below[0] > 0:
        k = below[0]
        share = gain[k - 1] / (gain[k - 1] - gain[k])
        crossover = 10 ** (np.log10(frequency[k - 1])
                           + share * np.log10(frequency[k] / frequency[k - 1]))
        angle = column(rows, "phase_deg")
        margin = 180 + angle[k - 1] + share * (angle[k] - angle[k - 1])
        for axes in (magnitude, phase):
            axes.axvline(crossover, color="0.4", linestyle=":", linewidth=0.8)
        phase.annotate(f"{crossover / 1e6:.1f} MHz, margin {margin:.1f} deg",
                       (crossover, margin - 180), xytext=(6, 6), textcoords="offset points",
                       fontsize=8)
    found = re.search(r"corner (\S+); table of point v([\dp]+)_(\w+)", Path(table).read_text())
    where = ""
    if found:
        volts = found[2].replace("p", ".")
        load = {"idle": "at idle", "src": "sourcing 30 mA", "sink": "sinking 30 mA"}
        where = f", {found[1]}, VOUT {volts} V {load.get(found[3], found[3])}"
    magnitude.set_title(f"Linear stage loop gain{where}", fontsize=10)
    save(figure, path)


def plot_offset(table, path):
    rows = read_table(table)
    trimmed = column(rows, "offset_trimmed_mv")
    order = np.argsort(trimmed)
    offsets = trimmed[order]
    untrimmed = column(rows, "offset_untrimmed_mv")[order]
    rank = np.arange(1, offsets.size + 1)
    figure, axes = new_axes()
    axes.axhspan(*OFFSET_LIMITS, color="tab:green", alpha=0.12, label="32 to 48 mV")
    axes.plot(rank, untrimmed, "x", color="0.45", label="before trim, code 10")
    axes.plot(rank, offsets, "o", color="tab:blue", label="after trim")
    axes.set_xlabel("sample, sorted by trimmed offset")
    axes.set_ylabel("LS offset (mV)")
    axes.set_title(f"LS offset over {offsets.size} mismatch samples, tt", fontsize=10)
    if failed(rows):
        axes.text(0.99, 0.02, f"{len(failed(rows))} samples failed, not drawn",
                  transform=axes.transAxes, ha="right", fontsize=8)
    save(figure, path, (axes,))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="typical curves of the datasheet")
    parser.add_argument("--data", default="doc/data", help="folder of the sweep tables")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--model", default=None,
                        help="model table against envelope frequency "
                             "(default DATA/model_frequency.txt where it exists)")
    arguments = parser.parse_args()

    data, out = Path(arguments.data), Path(arguments.out)
    model = Path(arguments.model) if arguments.model else data / "model_frequency.txt"
    if arguments.model and not model.is_file():
        parser.error(f"{model} does not exist")

    plot_code(data / "sweep_code.txt", out / "curve_code.png")
    model_supply = data / "model_supply.txt"
    plot_supply(data / "sweep_supply.txt", model_supply if model_supply.is_file() else None,
                out / "curve_supply.png")
    plot_frequency(data / "sweep_frequency.txt", model if model.is_file() else None,
                   out / "curve_frequency.png")
    plot_loop_gain(data / "loop_gain.txt", out / "curve_loop_gain.png")
    plot_offset(data / "offset_samples.txt", out / "curve_offset.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, TableError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
