# -----------------------------------------------------------------------------
# test_datasheet_tools.py  Area estimate, sweep tables and curve reader
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import area_estimate  # noqa: E402
import plot_datasheet  # noqa: E402
import sweep_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Area estimate
# ---------------------------------------------------------------------------

def test_footprints_of_single_devices():
    devices = {d.name: d for d in area_estimate.read_devices(CASES / "area_cells.spice")}

    # generator boxes: NMOS 1.08 x 10.88 um, PMOS of four 10 um fingers 3.81 x 11.0 um
    assert devices["Xn"].footprint_um2() == pytest.approx(2 * 1.08 * 10.88)
    assert devices["Xp"].footprint_um2() == pytest.approx(3.81 * 11.0)
    assert devices["Xr"].footprint_um2() == pytest.approx(2.35 * 41.82)
    assert devices["Xc3"].footprint_um2() == pytest.approx(12.86 * 11.4)


def test_stack_counts_once_at_its_largest():
    devices = area_estimate.read_devices(CASES / "area_cells.spice")
    areas = area_estimate.cell_area(devices)

    second_layer = 4 * 33.6 * 30.81
    lone_mim = 12.86 * 11.4
    assert areas["capacitors"] == pytest.approx(second_layer + lone_mim)
    assert areas["transistors"] == pytest.approx(2 * 1.08 * 10.88 + 3.81 * 11.0)


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt nothing a b\n.ends\n")
    with pytest.raises(ValueError):
        area_estimate.read_devices(empty)


# ---------------------------------------------------------------------------
# Sweep tables
# ---------------------------------------------------------------------------

def test_run_with_figures(tmp_path):
    (tmp_path / "command.log").write_text("efficiency_pct = 85.1\ncode = 9\n")
    figures, reason = sweep_table.run_record(tmp_path, ["efficiency_pct", "code"])
    assert reason is None
    assert figures == {"efficiency_pct": 85.1, "code": 9.0}


def test_failed_run_keeps_its_reason(tmp_path):
    (tmp_path / "command.log").write_text(
        "efficiency_pct = 85.1\n"
        f"track: ngspice reported 'timestep too small' on {sweep_table.ROOT}/build/x/track.sp\n")
    figures, reason = sweep_table.run_record(tmp_path, ["efficiency_pct", "code"])
    assert figures is None
    assert reason == "track: ngspice reported 'timestep too small' on build/x/track.sp"


def test_nan_figure_is_a_failure(tmp_path):
    (tmp_path / "command.log").write_text("efficiency_pct = nan\n")
    figures, reason = sweep_table.run_record(tmp_path, ["efficiency_pct"])
    assert figures is None and reason


def test_samples_in_number_order(tmp_path):
    for name in ["tt", "tt_sample_10", "tt_sample_2", "tt_sample_1", "ss_hot_sample_3"]:
        (tmp_path / name).mkdir()
    folders = sorted(tmp_path.iterdir())
    names = [path.name for path in sweep_table.sample_folders(folders, "tt")]
    assert names == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


# ---------------------------------------------------------------------------
# Curve tables
# ---------------------------------------------------------------------------

def test_table_with_failed_row(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("# comment\ncode efficiency_pct status\n0 85.0 ok\n"
                     "2 - failed track: ngspice exited 1\n4 86.0 ok\n")
    rows = plot_datasheet.read_table(table)
    assert list(plot_datasheet.column(rows, "code")) == [0.0, 4.0]
    assert [row["code"] for row in plot_datasheet.failed(rows)] == ["2"]


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("code efficiency_pct tracking_error_mv status\n0 85.0\n")
    with pytest.raises(plot_datasheet.TableError):
        plot_datasheet.read_table(table)
