#------------------------------------------------------------------------------
# netlist.py  flat MOSFET list of a SPICE hierarchy
#------------------------------------------------------------------------------
"""Flattens the project's subcircuits down to the kit's MOSFETs.

Names follow ngspice: a device x5 inside instance xgm2 of instance xres is
xres.xgm2.x5, and a net n inside it is xres.xgm2.n. An extracted cell is one
level deep, with nets such as xgm2_s1; the schematic's net xres.xgm2.s1 is
given the same form by `plain`.
"""

import re
from dataclasses import dataclass

KIT_MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


class NetlistError(Exception):
    """A netlist that cannot be read or flattened."""


@dataclass
class Mosfet:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def pfet(self):
        return "pfet" in self.model

    def vector(self, parameter):
        """The ngspice vector of one of the device's operating-point values."""
        return f"@m.{self.path}.m{self.model}[{parameter}]"


def read_subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1].lower()
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("an .ends without a .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(subcircuits, instance, model, nodes):
    """MOSFETs of one instance of a subcircuit, with the parent's nodes given."""
    if model.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {model}")
    ports, elements = subcircuits[model.lower()]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    mapping = {port.lower(): node for port, node in zip(ports, nodes)}

    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    devices = []
    for words in elements:
        if words[0][0].lower() != "x":
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        child, connected = terminals[-1], terminals[:-1]
        path = f"{instance}.{words[0].lower()}"
        if KIT_MOSFET.fullmatch(child):
            if len(connected) != 4:
                raise NetlistError(f"{path}: a MOSFET with {len(connected)} terminals")
            devices.append(Mosfet(path, child.lower(), *map(net, connected)))
        elif child.lower() in subcircuits:
            devices += flatten(subcircuits, path, child, [net(node) for node in connected])
    return devices


def plain(net):
    """A net in the form an extracted cell gives it: xdut.xres.xgm2_s1."""
    parts = net.split(".")
    if len(parts) <= 3:
        return net
    return ".".join(parts[:2]) + "." + "_".join(parts[2:])
