# -----------------------------------------------------------------------------
# test_sense_tester.py  Sense-alone trim deck and its bench
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from akeso.ngspice import SimulationError
from akeso.sense_tester import SENSE_NETS, SenseTester, subckt_ports

CASES = Path(__file__).resolve().parent / "cases"
PORTS = CASES / "sense_ports.spice"
ROOT = CASES.parents[1]


def new_tester(tmp_path, sense=PORTS, load=PORTS):
    return SenseTester(tmp_path / "work", [".include header.spice"], sense, load, 5.0, temp=27)


def element_lines(deck):
    return [line.split() for line in deck.splitlines()
            if line and line[0].lower() in "vircx" and not line.startswith(".")]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_holds_the_sense_cell_alone(tmp_path):
    deck, _ = new_tester(tmp_path).deck(0.85, 1.02)
    elements = element_lines(deck)
    duts = [words for words in elements if words[0] == "xdut"]
    assert len(duts) == 1
    assert duts[0][-1] == "sense"
    assert duts[0][1:-1] == [SENSE_NETS[port] for port in subckt_ports(PORTS, "sense")]
    assert "akeso" not in [words[-1] for words in elements]
    assert "akeso.spice" not in deck


def test_every_sense_port_is_driven_or_loaded(tmp_path):
    deck, _ = new_tester(tmp_path).deck(0.85, 1.02)
    elements = element_lines(deck)
    others = [words for words in elements if words[0] != "xdut"]
    for net in set(SENSE_NETS.values()) - {"0"}:
        assert any(net in words[1:] for words in others), net


def test_driver_rails_follow_the_supplies(tmp_path):
    deck, _ = new_tester(tmp_path, load=CASES / "driver_rails.spice").deck(0.85, 1.02)
    load = next(words for words in element_lines(deck) if words[0] == "xload")
    assert load[1:5] == ["vdd", "0", "vdd", "0"]
    assert load[-1] == "driver"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        new_tester(tmp_path, sense=tmp_path / "none.spice").ramp(0.85, 1.02)


def test_port_with_no_net_fails(tmp_path):
    netlist = tmp_path / "sense.spice"
    netlist.write_text(PORTS.read_text().replace("ls_n tout", "ls_n tout spare"))
    with pytest.raises(SimulationError, match="spare"):
        new_tester(tmp_path, sense=netlist).deck(0.85, 1.02)


def test_missing_port_fails(tmp_path):
    netlist = tmp_path / "sense.spice"
    netlist.write_text(PORTS.read_text().replace("ls_n tout", "ls_n"))
    with pytest.raises(SimulationError, match="tout"):
        new_tester(tmp_path, sense=netlist).deck(0.85, 1.02)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["fail", "nodata"])
def test_failed_run_fails(tmp_path, fake_ngspice, mode):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(SimulationError):
        new_tester(tmp_path).ramp(0.85, 1.02)


def test_ramp_record_reads_back(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_NGSPICE", "comparator")
    record = new_tester(tmp_path).ramp(0.85, 1.02)
    assert record.atest.max() == pytest.approx(1.02, abs=1e-3)
    assert record.tout.max() == pytest.approx(5.0)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("sense_trim", ROOT / "benches" / "sense_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "LOAD", PORTS)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=5.0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PORTS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "5.0")
    return module


def test_bench_prints_its_figures(tmp_path, fake_ngspice, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE", "comparator")
    assert bench(tmp_path, fake_ngspice).main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["code"]) == 9
    assert float(figures["offset_trimmed_mv"]) == pytest.approx(41.0, abs=0.3)
    assert float(figures["offset_untrimmed_mv"]) == pytest.approx(45.0, abs=0.3)
    assert float(figures["hs_offset_mv"]) == pytest.approx(-2.0, abs=0.3)
    assert float(figures["hysteresis_mv"]) == pytest.approx(10.0, abs=0.3)


@pytest.mark.parametrize("mode", ["fail", "stuck"])
def test_bench_fails_on_a_failed_run_or_trip_point(tmp_path, fake_ngspice, capsys, mode):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    assert bench(tmp_path, fake_ngspice).main() != 0
    assert capsys.readouterr().out == ""


def test_bench_needs_signoff(monkeypatch, tmp_path):
    module = bench(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert module.main() != 0
