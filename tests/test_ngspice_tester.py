# -----------------------------------------------------------------------------
# test_ngspice_tester.py  Macro trim tester and the trim bench
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from akeso.ngspice import SimulationError
from akeso.ngspice_tester import OP_FROM_ZERO, NgspiceTester
from akeso.trim import Trimmer

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]


def new_tester(tmp_path, **options):
    return NgspiceTester(tmp_path / "work", [".include header.spice"], [CASES / "sense_ports.spice"],
                         ROOT / "spice" / "akeso.spice", 5.0, **options)


def analysis_lines(deck):
    return [line for line in deck.splitlines() if line.startswith(("tran ", "optran "))]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_first_ramp_starts_from_an_operating_point(tmp_path):
    deck, _ = new_tester(tmp_path).deck(0.85, 1.02)
    lines = analysis_lines(deck)
    assert lines[0] == OP_FROM_ZERO[0]
    assert not lines[1].endswith("uic")
    assert "wrnodev" in deck


def test_transient_first_skips_gmin_stepping(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "comparator")
    tester = new_tester(tmp_path, transient_first=True)
    tester.ramp(0.85, 1.02)
    deck = (tmp_path / "work" / "ramp_01" / "ramp.sp").read_text()
    assert analysis_lines(deck)[0] == OP_FROM_ZERO[1]
    assert tester.restarts == 0


def test_ramp_from_a_state_skips_the_operating_point(tmp_path):
    state = tmp_path / "state.spice"
    deck, _ = new_tester(tmp_path).deck(0.85, 1.02, state)
    lines = analysis_lines(deck)
    assert len(lines) == 1
    assert lines[0].endswith(" uic")
    assert f".include {state}" in deck.splitlines()


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_ramps_follow_on_from_the_last_state(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "comparator")
    tester = new_tester(tmp_path)
    tester.ramp(0.85, 1.02)
    first = tester.state
    assert first is not None and first.read_text().startswith(".ic ")

    tester.set_code(9)
    tester.ramp(0.9, 0.95)
    deck = (tmp_path / "work" / "ramp_02" / "ramp.sp").read_text()
    assert f".include {first}" in deck.splitlines()
    assert tester.restarts == 0


def test_failed_ramp_from_a_state_is_repeated_from_zero(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "fail_from_state")
    tester = new_tester(tmp_path)
    tester.ramp(0.85, 1.02)
    record = tester.ramp(0.85, 1.02)
    folder = tmp_path / "work" / "ramp_02"
    assert tester.restarts == 1
    assert (folder / "attempt_1.log").exists()
    assert OP_FROM_ZERO[0] in (folder / "ramp.sp").read_text().splitlines()
    assert record.tout.max() == pytest.approx(5.0)


def test_failed_gmin_start_falls_back_to_the_transient(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "fail_gmin")
    tester = new_tester(tmp_path)
    record = tester.ramp(0.85, 1.02)
    folder = tmp_path / "work" / "ramp_01"
    assert tester.restarts == 1
    assert OP_FROM_ZERO[1] in (folder / "ramp.sp").read_text().splitlines()
    assert record.tout.max() == pytest.approx(5.0)


def test_failed_ramp_from_zero_fails(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "fail")
    with pytest.raises(SimulationError):
        new_tester(tmp_path).ramp(0.85, 1.02)


def test_moving_bias_fails(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "drift")
    with pytest.raises(SimulationError, match="bias still moves"):
        new_tester(tmp_path).ramp(0.85, 1.02)


def test_trim_through_the_tester(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "comparator")
    tester = new_tester(tmp_path, temp=27)
    result = Trimmer(tester).trim()
    assert result.code == 9
    assert result.offset_trimmed_mv == pytest.approx(41.0, abs=0.3)
    assert tester.bias_error == pytest.approx(0.0)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run_bench(tmp_path, monkeypatch, temperature):
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=5.0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sense_ports.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "5.0")
    monkeypatch.setenv("SIGNOFF_TEMP", str(temperature))
    return module.main()


@pytest.mark.parametrize("temperature, corner_ramps", [(27, 1), (-40, 2)])
def test_bench_checks_ls_again_only_away_from_27_c(tmp_path, fake_ngspice, capsys,
                                                    temperature, corner_ramps):
    fake_ngspice.setenv("FAKE_NGSPICE", "comparator")
    assert run_bench(tmp_path, fake_ngspice, temperature) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["code"]) == 9
    assert float(figures["offset_trimmed_mv"]) == pytest.approx(41.0, abs=0.3)
    assert float(figures["hs_offset_mv"]) == pytest.approx(-2.0, abs=0.3)
    assert float(figures["hysteresis_mv"]) == pytest.approx(10.0, abs=0.3)

    corner = sorted((tmp_path / "run" / "trim").glob("corner_*"))
    assert len(corner) == corner_ramps
    assert "tsel 1" in (corner[-1] / "ramp.sp").read_text().splitlines()[0]
