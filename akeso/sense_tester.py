# -----------------------------------------------------------------------------
# sense_tester.py  Trim tester on the sense cell alone
# -----------------------------------------------------------------------------

from pathlib import Path

from .ngspice import SimulationError
from .ngspice_tester import NgspiceTester
from .trim import HS

# -----------------------------------------------------------------------------
# Sources standing for the rest of the macro
# -----------------------------------------------------------------------------

# Ideal sources stand for the bias cell's mirror outputs at tt (20.1 and
# 4.33 uA). They do not follow R_os over the res corners and temperature as the
# bias cell does, so away from tt the DAC step differs from the macro's.
IB_SENSE  = "20u"      # into the ib diode
IB_DAC    = "4.33u"    # into the ib_dac diodes

# linear stage output gates and their replicas at idle
GATE_R    = "500"
GATE_C    = "60f"
REPLICA_R = "10k"
REPLICA_C = "0.2p"
VGP_LEVEL = "{vdd - 1.1}"
VGN_LEVEL = "1.0"

# -----------------------------------------------------------------------------
# Port maps, by name
# -----------------------------------------------------------------------------

SENSE_NETS = {
    "vdd": "vdd", "vss": "0",
    "vgp": "vgp", "vgn": "vgn", "vgpq": "vgpq", "vgnq": "vgnq",
    "vref": "vref", "atest": "atest", "test": "test", "tsel": "tsel",
    "trim3": "trim3", "trim2": "trim2", "trim1": "trim1", "trim0": "trim0",
    "ib": "ib", "ib_dac": "ib_dac",
    "hs_p": "hs_p", "hs_n": "hs_n", "ls_p": "ls_p", "ls_n": "ls_n",
    "tout": "tout",
}

# EN and BGOOD are high and SWEN low, and TEST holds both gate outputs off,
# so gp, gn and damp are left unloaded.
DRIVER_NETS = {
    "vdd": "vdd", "pvdd": "vdd", "vss": "0", "pgnd": "0",
    "hs_p": "hs_p", "hs_n": "hs_n", "ls_p": "ls_p", "ls_n": "ls_n",
    "en": "vdd", "swen": "0", "bgood": "vdd", "test": "test",
    "gp": "gp", "gn": "gn", "damp": "damp",
}


def subckt_ports(path, name):
    """Port names of subcircuit name in a SPICE file, in order."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"netlist {path} does not exist")

    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name:
            continue
        ports = words[2:]
        for more in lines[index + 1:]:
            if more.startswith("+"):
                ports += more[1:].split()
            elif not more.strip() or more.lstrip().startswith("*"):
                continue
            else:
                break
        return [port.lower() for port in ports if "=" not in port]
    raise SimulationError(f"{path} holds no subcircuit {name}")


def instance(label, path, name, nets):
    """Instance line with every port of the subcircuit on its net."""
    ports = subckt_ports(path, name)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise SimulationError(f"{name} in {path} has ports with no net: {', '.join(unknown)}")
    missing = [port for port in nets if port not in ports]
    if missing:
        raise SimulationError(f"{name} in {path} lacks ports {', '.join(missing)}")
    return " ".join([label] + [nets[port] for port in ports] + [name])


# -----------------------------------------------------------------------------
# Tester
# -----------------------------------------------------------------------------

class SenseTester(NgspiceTester):
    """Drives the sense cell alone through its test pins, one ngspice run a ramp.

    sense is the netlist that holds the sense cell, load the one that holds
    the driver, whose level restorers load the comparator outputs.
    """

    probes = ["v(atest)", "v(tout)"]

    def __init__(self, workdir, header, sense, load, vdd, temp=None, tag="ramp"):
        super().__init__(workdir, header, [sense, load], None, vdd, temp=temp, tag=tag)
        self.sense, self.load = self.netlists

    def circuit_lines(self, low, high):
        vdd = self.vdd
        bits = [vdd if self.code >> bit & 1 else 0.0 for bit in (3, 2, 1, 0)]
        tsel = vdd if self.comparator == HS else 0.0
        dut = instance("xdut", self.sense, "sense", SENSE_NETS)
        load = instance("xload", self.load, "driver", DRIVER_NETS)

        return [
            f".include {self.sense}",
            f".include {self.load}",
            "",
            "* supply and pins",
            "vdd    vdd    0 {vdd}",
            "vtest  test   0 {vdd}",
            f"vtsel  tsel   0 {tsel}",
            f"vtrim3 trim3  0 {bits[0]}",
            f"vtrim2 trim2  0 {bits[1]}",
            f"vtrim1 trim1  0 {bits[2]}",
            f"vtrim0 trim0  0 {bits[3]}",
            "",
            *self.tester_lines(low, high),
            "",
            "* bias cell outputs",
            f"iib    vdd    ib      {IB_SENSE}",
            f"iibdac vdd    ib_dac  {IB_DAC}",
            "",
            "* linear stage gates and replicas at idle",
            f"vvgp   vgp_s  0       {VGP_LEVEL}",
            f"rvgp   vgp_s  vgp     {GATE_R}",
            f"cvgp   vgp    0       {GATE_C}",
            f"vvgn   vgn_s  0       {VGN_LEVEL}",
            f"rvgn   vgn_s  vgn     {GATE_R}",
            f"cvgn   vgn    0       {GATE_C}",
            f"vvgpq  vgpq_s 0       {VGP_LEVEL}",
            f"rvgpq  vgpq_s vgpq    {REPLICA_R}",
            f"cvgpq  vgpq   0       {REPLICA_C}",
            f"vvgnq  vgnq_s 0       {VGN_LEVEL}",
            f"rvgnq  vgnq_s vgnq    {REPLICA_R}",
            f"cvgnq  vgnq   0       {REPLICA_C}",
            "",
            "* level restorers of the driver",
            load,
            "",
            dut,
            "",
        ]

    def ramp_figures(self, time, columns):
        return {}
