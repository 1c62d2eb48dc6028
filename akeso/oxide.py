# -----------------------------------------------------------------------------
# oxide.py  Gate-oxide voltage of the switching and core domains
# -----------------------------------------------------------------------------

import pathlib

import numpy as np

from . import measure, ngspice

MOSFETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RESISTOR_PREFIX = "sky130_fd_pr__res_high_po"
RAILS = ("pvdd", "pgnd")
CORE_RAILS = ("vdd", "vss")
CELLS = ("driver", "power")
CORE = "akeso_core"
MACRO = "akeso"


class NetlistError(ValueError):
    """A netlist that does not hold what the oxide figure needs."""


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and its instances as (name, nodes, model)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word],
                              "instances": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            cells[current]["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def read_cells(netlist_paths):
    """The subcircuits of the netlists, which must hold the core and the macro."""
    text = "\n".join(pathlib.Path(path).read_text() for path in netlist_paths)
    cells = subcircuits(text)
    for cell in (CORE, MACRO):
        if cell not in cells:
            raise NetlistError(f"the netlists hold no subcircuit {cell}")
    return cells


def instance(cells, parent, name):
    for instance_name, nodes, model in cells[parent]["instances"]:
        if instance_name == name:
            return nodes, model
    raise NetlistError(f"{parent} has no instance {name}")


# ---------------------------------------------------------------------------
# Switching domain
# ---------------------------------------------------------------------------

def joined_nets(rails, devices, resistors):
    """Nets joined to the rails through channels and resistors."""
    joined = set(rails)
    links = [(drain, source) for _, (drain, _, source, _) in devices] + resistors
    grown = True
    while grown:
        grown = False
        for first, second in links:
            if (first in joined) != (second in joined):
                joined.update((first, second))
                grown = True
    return joined


def stressed_devices(cells):
    """Devices of the driver and power cells with gate, source or body in the domain.

    Nets are named in the core, so both cells share them. Returns
    (path, gate net, source net) with the path as ngspice names the device.
    """
    devices = []
    resistors = []
    for cell in CELLS:
        if cell not in cells:
            raise NetlistError(f"the netlist has no subcircuit {cell}")
        nodes, model = instance(cells, CORE, f"x{cell}")
        ports = dict(zip(cells[cell]["ports"], nodes))
        if len(ports) != len(nodes) or model != cell:
            raise NetlistError(f"x{cell} does not match the ports of {cell}")

        def core_net(net):
            return ports.get(net, f"x{cell}.{net}")

        for name, terminals, model in cells[cell]["instances"]:
            if model in MOSFETS and len(terminals) == 4:
                devices.append((f"{cell}.{name}", [core_net(net) for net in terminals]))
            elif model.startswith(RESISTOR_PREFIX) and len(terminals) >= 2:
                resistors.append((core_net(terminals[0]), core_net(terminals[1])))
    if not devices:
        raise NetlistError("the driver and power cells hold no g5v0d10v5 device")
    joined = joined_nets(RAILS, devices, resistors)
    return [(path, gate, source) for path, (_, gate, source, body) in devices
            if gate in joined or source in joined or body in joined]


def deck_net(cells, net):
    """The ngspice vector of a core net, in a deck that places the macro as xdut."""
    core_ports = cells[CORE]["ports"]
    if net not in core_ports:
        return f"v(xdut.xcore.{net})"
    nodes, _ = instance(cells, MACRO, "xcore")
    macro_net = nodes[core_ports.index(net)]
    if macro_net in cells[MACRO]["ports"]:
        return f"v({macro_net})"
    return f"v(xdut.{macro_net})"


class GateStress:
    """The stressed devices of the built netlists and the vectors that they need."""

    def __init__(self, netlist_paths):
        self.cells = read_cells(netlist_paths)
        self.devices = stressed_devices(self.cells)
        nets = sorted({net for _, gate, source in self.devices for net in (gate, source)})
        self.vectors = {net: deck_net(self.cells, net) for net in nets}

    def columns(self):
        return sorted(set(self.vectors.values()))

    def peaks_v(self, time, record):
        """Largest gate-source voltage of each stressed device, either sign, by path."""
        # Gate to body is not read where the source sits off the body: the
        # channel that forms then holds the oxide at the gate-source voltage.
        peaks = {}
        for path, gate, source in self.devices:
            _, (difference,) = measure.checked(
                time, record[self.vectors[gate]] - record[self.vectors[source]])
            peaks[path] = float(np.abs(difference).max())
        return peaks

    def write(self, path, peaks):
        write_peaks(path, ("gate", "source"), self.devices, peaks)


def write_peaks(path, terminals, devices, peaks):
    """The devices and their peaks, largest first, for the run folder."""
    nets = {name: nodes for name, *nodes in devices}
    lines = [",".join(["device", *terminals, "peak_v"])]
    for name, value in sorted(peaks.items(), key=lambda item: -item[1]):
        lines.append(",".join([name, *nets[name], f"{value:.4f}"]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def netlists_of_this_run():
    return [ngspice.signoff_file("SIGNOFF_NETLIST"),
            ngspice.project_root() / "spice" / "akeso.spice"]


def of_this_run():
    """The stressed devices of the cells and top level that signoff simulates."""
    return GateStress(netlists_of_this_run())


# ---------------------------------------------------------------------------
# Core domain
# ---------------------------------------------------------------------------

def core_devices(cells):
    """Every MOSFET and resistor of the cells placed in the core, named as in the core."""
    devices = []
    resistors = []
    for instance_name, nodes, cell in cells[CORE]["instances"]:
        if cell not in cells:
            continue
        ports = dict(zip(cells[cell]["ports"], nodes))
        if len(ports) != len(nodes):
            raise NetlistError(f"{instance_name} does not match the ports of {cell}")

        def core_net(net):
            return ports.get(net, f"{instance_name}.{net}")

        for name, terminals, model in cells[cell]["instances"]:
            if model in MOSFETS and len(terminals) == 4:
                devices.append((f"{cell}.{name}", [core_net(net) for net in terminals]))
            elif model.startswith(RESISTOR_PREFIX) and len(terminals) >= 2:
                resistors.append((core_net(terminals[0]), core_net(terminals[1])))
    return devices, resistors


class CoreStress:
    """Devices of the VDD and VSS domain that the rail rows do not read."""

    def __init__(self, netlist_paths):
        self.cells = read_cells(netlist_paths)
        rail_devices = {path for path, _, _ in stressed_devices(self.cells)}
        devices, resistors = core_devices(self.cells)
        joined = joined_nets(CORE_RAILS, devices, resistors)
        self.devices = [(path, gate, source, body)
                        for path, (_, gate, source, body) in devices
                        if path not in rail_devices
                        and (gate in joined or source in joined or body in joined)]
        if not self.devices:
            raise NetlistError("no g5v0d10v5 device sits on the VDD and VSS domain")
        nets = sorted({net for _, gate, source, body in self.devices
                       for net in (gate, source, body)})
        self.vectors = {net: deck_net(self.cells, net) for net in nets}

    def columns(self):
        return sorted(set(self.vectors.values()))

    def peaks_v(self, time, record):
        """Largest gate-source or gate-body voltage of each device, either sign, by path."""
        peaks = {}
        for path, gate, source, body in self.devices:
            others = [source] if body == source else [source, body]
            _, differences = measure.checked(
                time, *[record[self.vectors[gate]] - record[self.vectors[net]]
                        for net in others])
            peaks[path] = float(max(np.abs(difference).max() for difference in differences))
        return peaks

    def write(self, path, peaks):
        write_peaks(path, ("gate", "source", "body"), self.devices, peaks)


def core_of_this_run():
    """The core domain's devices in the cells and top level that signoff simulates."""
    return CoreStress(netlists_of_this_run())
