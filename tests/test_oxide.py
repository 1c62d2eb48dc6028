# -----------------------------------------------------------------------------
# test_oxide.py  Stressed devices and gate-source peaks from a small netlist
# -----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from akeso import oxide
from akeso.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def stress():
    return oxide.GateStress([CASES / "oxide_cells.spice"])


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def test_continuation_lines_are_joined():
    cells = oxide.subcircuits((CASES / "oxide_cells.spice").read_text())
    names = [name for name, _, _ in cells["driver"]["instances"]]
    assert names[0] == "xmlogp"
    assert cells["driver"]["instances"][0][1] == ["mid", "in", "vdd", "vdd"]


def test_devices_on_the_switching_domain(stress):
    paths = {path for path, _, _ in stress.devices}
    assert paths == {"driver.xmlastp", "driver.xmlastn", "driver.xmsense", "driver.xmback",
                     "driver.xmgn", "power.xmp", "power.xmn", "power.xmcap"}


def test_core_logic_is_left_out(stress):
    paths = {path for path, _, _ in stress.devices}
    assert "driver.xmlogp" not in paths
    assert "driver.xmquiet" not in paths


def test_nets_named_as_the_deck_sees_them(stress):
    assert stress.vectors["pvdd"] == "v(pvdd)"
    assert stress.vectors["gp"] == "v(xdut.xcore.gp)"
    assert stress.vectors["xdriver.vlo"] == "v(xdut.xcore.xdriver.vlo)"


def test_missing_cell_is_an_error(tmp_path):
    text = (CASES / "oxide_cells.spice").read_text().replace(".subckt power", ".subckt other")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(oxide.NetlistError):
        oxide.GateStress([path])


# ---------------------------------------------------------------------------
# Peaks
# ---------------------------------------------------------------------------

def record(stress, overshoot):
    time = np.linspace(0.0, 1e-6, 101)
    levels = {"v(pvdd)": 5.5, "v(pgnd)": 0.0, "v(vdd)": 5.5, "v(vss)": 0.0,
              "v(xdut.xcore.gp)": 0.1, "v(xdut.xcore.gn)": 0.0,
              "v(xdut.xcore.xdriver.vlo)": 0.1, "v(xdut.xcore.xdriver.mid)": 5.5,
              "v(xdut.xcore.xdriver.back)": 0.0, "v(in)": 0.0}
    columns = {name: np.full_like(time, level) for name, level in levels.items()}
    columns["v(pvdd)"][50] += overshoot
    assert set(columns) >= set(stress.columns())
    return time, columns


def test_peak_of_the_rail_across_a_decoupling_device(stress):
    time, columns = record(stress, 0.2)
    peaks = stress.peaks_v(time, columns)
    assert peaks["power.xmcap"] == pytest.approx(5.7)
    assert peaks["power.xmp"] == pytest.approx(5.6)
    assert max(peaks.values()) == pytest.approx(5.7)


def test_both_signs_count(stress):
    time, columns = record(stress, 0.0)
    peaks = stress.peaks_v(time, columns)
    assert peaks["driver.xmlastp"] == pytest.approx(0.0)
    assert peaks["driver.xmsense"] == pytest.approx(5.4)


def test_written_table_is_sorted(stress, tmp_path):
    time, columns = record(stress, 0.2)
    peaks = stress.peaks_v(time, columns)
    stress.write(tmp_path / "oxide.csv", peaks)
    lines = (tmp_path / "oxide.csv").read_text().splitlines()
    assert lines[0] == "device,gate,source,peak_v"
    assert lines[1].startswith("power.xmcap,pvdd,pgnd,5.7")
    assert len(lines) == len(stress.devices) + 1


def test_non_finite_record_is_refused(stress):
    time, columns = record(stress, 0.0)
    columns["v(pvdd)"][3] = np.nan
    with pytest.raises(MeasurementError):
        stress.peaks_v(time, columns)
