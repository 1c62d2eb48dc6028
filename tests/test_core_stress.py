# -----------------------------------------------------------------------------
# test_core_stress.py  Gate oxide of the VDD and VSS domain
# -----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from akeso import oxide
from akeso.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"

# node voltages of a quiet record, by vector
LEVELS = {"v(vdd)": 5.5, "v(vss)": 0.0, "v(pvdd)": 5.5, "v(pgnd)": 0.0, "v(en)": 5.5,
          "v(in)": 0.5, "v(tout)": 5.5, "v(xdut.xcore.out)": 1.0,
          "v(xdut.xcore.xbias.mid)": 4.0, "v(xdut.xcore.xbias.pb)": 3.0,
          "v(xdut.xcore.xdriver.mid)": 5.5}


@pytest.fixture
def core():
    return oxide.CoreStress([CASES / "core_cells.spice"])


def record(core, bounce):
    time = np.linspace(0.0, 1e-6, 101)
    columns = {name: np.full_like(time, level) for name, level in LEVELS.items()}
    columns["v(vdd)"][50] += bounce
    assert set(columns) >= set(core.columns())
    return time, columns


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def test_devices_of_the_core_domain(core):
    paths = {path for path, _, _, _ in core.devices}
    assert paths == {"bias.xmtop", "bias.xmcas", "bias.xmen", "bias.xmcap", "sense.x0",
                     "sense.x1", "driver.xmlogp", "driver.xmlogn"}


def test_rail_devices_are_not_read_twice(core):
    rail = {path for path, _, _ in oxide.stressed_devices(core.cells)}
    assert rail
    assert not rail & {path for path, _, _, _ in core.devices}


def test_isolated_device_is_left_out(core):
    assert "bias.xmfloat" not in {path for path, _, _, _ in core.devices}


def test_nets_named_as_the_deck_sees_them(core):
    assert core.vectors["vdd"] == "v(vdd)"
    assert core.vectors["out"] == "v(xdut.xcore.out)"
    assert core.vectors["xbias.pb"] == "v(xdut.xcore.xbias.pb)"


def test_missing_core_is_an_error(tmp_path):
    text = (CASES / "core_cells.spice").read_text().replace("akeso_core", "other_core")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(oxide.NetlistError):
        oxide.CoreStress([path])


# ---------------------------------------------------------------------------
# Peaks
# ---------------------------------------------------------------------------

def test_bounce_across_a_decoupling_device(core):
    time, columns = record(core, 0.2)
    peaks = core.peaks_v(time, columns)
    assert peaks["bias.xmcap"] == pytest.approx(5.7)
    assert max(peaks.values()) == pytest.approx(5.7)


def test_gate_to_body_counts_where_the_source_is_elsewhere(core):
    time, columns = record(core, 0.0)
    peaks = core.peaks_v(time, columns)
    assert peaks["bias.xmcas"] == pytest.approx(2.5)
    assert peaks["bias.xmtop"] == pytest.approx(2.5)


def test_both_signs_count(core):
    time, columns = record(core, 0.0)
    peaks = core.peaks_v(time, columns)
    assert peaks["sense.x1"] == pytest.approx(4.5)
    assert peaks["sense.x0"] == pytest.approx(1.0)


def test_written_table_is_sorted(core, tmp_path):
    time, columns = record(core, 0.2)
    peaks = core.peaks_v(time, columns)
    core.write(tmp_path / "core_oxide.csv", peaks)
    lines = (tmp_path / "core_oxide.csv").read_text().splitlines()
    assert lines[0] == "device,gate,source,body,peak_v"
    assert lines[1].startswith("bias.xmcap,vdd,vss,vss,5.7")
    assert len(lines) == len(core.devices) + 1


def test_non_finite_record_is_refused(core):
    time, columns = record(core, 0.0)
    columns["v(vdd)"][3] = np.nan
    with pytest.raises(MeasurementError):
        core.peaks_v(time, columns)
