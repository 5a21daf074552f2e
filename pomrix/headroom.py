#------------------------------------------------------------------------------
# headroom.py  operating margins at the swing's extremes
#------------------------------------------------------------------------------
"""Saturation and switch margins of the devices on bp and it.

Run by signoff as a command bench: it flattens the bench's netlist, writes one
ngspice deck with bp and it held at their peak swing in both directions,
and prints the smallest margin of each group of devices as name = value.

Usage: python3 -m pomrix.headroom [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .netlist import NetlistError, flatten, plain, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
THERMAL_VOLTAGE_300K = 0.025852

# peak swing per side: a 1 mV input at bp; at it half of that plus the DC
# that a 3-sigma gm1 offset puts there
SWING_BP = 0.088
SWING_IT = 0.074
BRIDGE_COMMON_MODE = {"cm0": 0.0, "cm50": 0.050}
BRIDGE_ARM = 3.5e3

TOP = """\
xdut    vdd 0 ibias clk inp inn outp outn pomrix
vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  0

* bp and it held by floating pairs of sources, so the common-mode loops still
* set each common mode
vbpp    xdut.bpp      bpmid          0
vbpn    bpmid         xdut.bpn       0
vitp    xdut.xres.itp itmid          0
vitn    itmid         xdut.xres.itn  0

* Gmin stepping pulls PONB towards VSS, which closes the pfet halves of the
* power-on switches in mid-search and left three of twelve points to a
* transient operating point. The search starts in the pulse's steady state.
.nodeset v(xdut.pon)=0 v(xdut.ponb)={vdd}
"""


class HeadroomError(Exception):
    """A deck that did not run, or a margin that could not be read."""


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def _net(device, name):
    return plain(getattr(device, name))


def _touches(device, nets):
    return _net(device, "drain") in nets or _net(device, "source") in nets


BP = {"xdut.bpp", "xdut.bpn"}
IT = {"xdut.xres.itp", "xdut.xres.itn"}
DEMODULATED = {"xdut.dmp", "xdut.dmn"}
OUTPUTS = {"outp", "outn"}
FEED_GATES = {"xdut.xres.vr1", "xdut.xres.vr2"}     # attenuator DC feeds, near VDS = 0
POWER_ON = {"xdut.pon", "xdut.ponb"}# feed switch halves, open in operation


def _resonator_output(device):
    """A device on bp or it that carries signal current, not a feed or switch."""
    return (device.path.startswith("xdut.xres.") and _touches(device, BP | IT)
            and _net(device, "gate") not in BP | IT | FEED_GATES | POWER_ON)


def groups(devices):
    """{group: (kind, [devices])} of the devices whose margins are judged.

    kind "saturated" judges |VDS| - |VDSAT|, "pair" |VDS| - 4 UT, "triode"
    the smaller of |VDSAT| - |VDS| and |VGS| - |VTH|, and "switch" the larger
    overdrive of the two devices of each conducting gate.
    """
    chosen = {
        "gm1_outputs": ("saturated", [d for d in devices if d.path.startswith("xdut.xgm1.")
                                      and _touches(d, BP)]),
        "gm1_pair": ("pair", [d for d in devices if d.path.startswith("xdut.xgm1.") and d.pfet
                              and _net(d, "gate") in {"xdut.chp", "xdut.chn"}]),
        "gm1_sinks": ("saturated", [d for d in devices if d.path.startswith("xdut.xgm1.")
                                    and _net(d, "drain") in {"xdut.xgm1.foldp", "xdut.xgm1.foldn"}
                                    and not d.pfet]),
        "resonator_tails": ("stacked", [d for d in devices if d.path.startswith("xdut.xres.")
                                        and _net(d, "gate") == "xdut.ibn_res"
                                        and _net(d, "drain") != _net(d, "gate")]),
        "resonator_outputs": ("saturated", [d for d in devices if _resonator_output(d)]),
        "cmfb_strings": ("triode", [d for d in devices if d.path.startswith("xdut.xres.")
                                    and _net(d, "gate") in BP | IT
                                    and not _touches(d, BP | IT)
                                    and _net(d, "source") != _net(d, "drain")
                                    and "sense" in _net(d, "drain") + _net(d, "source")]),
        "output_chopper": ("switch", [d for d in devices if d.path.startswith("xdut.xchout.")
                                      and _touches(d, DEMODULATED)]),
        "lowpass_inputs": ("saturated", [d for d in devices if d.path.startswith("xdut.xlpf.")
                                         and _net(d, "gate") in DEMODULATED | OUTPUTS]),
    }
    for name, (kind, members) in chosen.items():
        if kind == "saturated":
            members[:] = _without_degeneration(members)
        if kind == "stacked":
            members[:] = _stack_tops(members, devices)
            chosen[name] = ("saturated", members)
        if not members:
            raise HeadroomError(f"no device found for group {name}; does the netlist still match its rule?")
    return chosen


def _without_degeneration(members):
    """The group less its degeneration devices, whose channels join two others' sources."""
    kept = []
    for device in members:
        ends = {_net(device, "drain"), _net(device, "source")}
        others = {_net(other, end) for other in members if other is not device for end in ("drain", "source")}
        if not ends <= others:
            kept.append(device)
    return kept


def _stack_tops(members, devices):
    """The top device of each series stack in the group.

    A stack's inner nodes join members only, while its top end meets a device
    outside the group. The rule reads nets only, because an extraction may
    name either end of a channel as the drain.
    """
    inside = {id(device) for device in members}
    outside = {_net(device, end) for device in devices if id(device) not in inside
               for end in ("drain", "source", "gate")}
    rail = {"0", "vss"}
    return [device for device in members
            if any(_net(device, end) in outside and _net(device, end) not in rail for end in ("drain", "source"))]


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

PARAMETERS = ("vds", "vdsat", "vgs", "vth")
PRINT_CHUNK = 24        # vectors a print line, to keep ngspice's lines short


def margin(kind, values, temperature, pfet=False):
    """Margin in volts of one device (one gate pair for a switch) from its values.

    The triode overdrive is taken to the lower end of an nfet's channel (the
    upper end of a pfet's), whichever end the netlist names the source.
    """
    if kind == "saturated":
        return abs(values["vds"]) - abs(values["vdsat"])
    if kind == "pair":
        return abs(values["vds"]) - 4 * THERMAL_VOLTAGE_300K * (temperature + 273.15) / 300.15
    if kind == "triode":
        reversed_end = max(0.0, values["vds"] if pfet else -values["vds"])
        overdrive = abs(values["vgs"]) + reversed_end - abs(values["vth"])
        return min(abs(values["vdsat"]) - abs(values["vds"]), overdrive)
    raise HeadroomError(f"unknown kind {kind}")


def switch_margins(devices, values):
    """Overdrive of each conducting switch: the better device of each gate that is on."""
    gates = {}
    for device in devices:
        key = tuple(sorted((_net(device, "drain"), _net(device, "source"))))
        overdrive = abs(values[device.path]["vgs"]) - abs(values[device.path]["vth"])
        gates.setdefault(key, []).append(overdrive)
    best = [(max(overdrives), " ".join(key)) for key, overdrives in gates.items()]
    conducting = [pair for pair in best if pair[0] > 0] or best
    return conducting


def worst(margins):
    """(value, index) of the smallest margin; refuses an empty list."""
    if not margins:
        raise HeadroomError("no margin to judge")
    index = min(range(len(margins)), key=lambda position: margins[position])
    return margins[index], index


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cases():
    """(name, bridge current, bp swing, it swing) of every operating point."""
    found = []
    for name, common in BRIDGE_COMMON_MODE.items():
        current = 2 * common / BRIDGE_ARM
        for bp_sign in (1, -1):
            for it_sign in (1, -1):
                found.append((f"{name}_bp{bp_sign:+d}_it{it_sign:+d}", current, bp_sign * SWING_BP,
                              it_sign * SWING_IT))
    return found


def deck(header, netlist, devices):
    lines = [f"* headroom  margins at the peak swing", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'pomrix.spice'}", f".include {ROOT / 'benches' / 'fixture.spice'}", TOP,
             ".control", "set num_threads=1"]
    vectors = [device.vector(parameter) for device in devices for parameter in PARAMETERS]
    chunks = [vectors[start:start + PRINT_CHUNK] for start in range(0, len(vectors), PRINT_CHUNK)]
    for name, current, bp, it in cases():
        lines += [f"alter ibr dc = {current:.6g}",
                  f"alter vbpp dc = {bp:.6g}", f"alter vbpn dc = {bp:.6g}",
                  f"alter vitp dc = {it:.6g}", f"alter vitn dc = {it:.6g}",
                  "op"]
        lines += [f"print {' '.join(chunk)} > {name}_{index}.txt" for index, chunk in enumerate(chunks)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(paths, devices):
    """{device path: {parameter: value}} from one case's print output."""
    if not paths:
        raise HeadroomError("no output; did the operating point fail?")
    printed = {}
    for path in paths:
        for line in path.read_text().splitlines():
            match = re.match(r"\s*(@\S+)\s*=\s*(\S+)", line)
            if match:
                try:
                    printed[match[1].lower()] = float(match[2])
                except ValueError:
                    raise HeadroomError(f"{path.name}: unreadable value in {line!r}") from None
    values = {}
    for device in devices:
        values[device.path] = {}
        for parameter in PARAMETERS:
            vector = device.vector(parameter).lower()
            if vector not in printed:
                raise HeadroomError(f"{paths[0].name}: {vector} was not printed")
            values[device.path][parameter] = printed[vector]
    return values


def figures(chosen, runs, temperature):
    """{figure: value in mV} of the smallest margin of each group over every case."""
    found = {}
    for name, (kind, members) in chosen.items():
        margins, where = [], []
        for case, values in runs.items():
            if kind == "switch":
                for value, between in switch_margins(members, values):
                    margins.append(value)
                    where.append(f"{case} {between}")
            else:
                for device in members:
                    margins.append(margin(kind, values[device.path], temperature, device.pfet))
                    where.append(f"{case} {device.path}")
        value, index = worst(margins)
        found[name] = (1e3 * value, where[index])
    return found


def operating_points_solved(log):
    """Stop unless every operating point of the deck was a DC solution.

    ngspice falls back to a transient operating point when every stepping
    method fails, and the margins of that state are not the circuit's.
    """
    if "transient op" in log.lower():
        raise HeadroomError("an operating point fell back to a transient one; see headroom.log")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"pomrix.headroom: run it as a signoff command bench ({error} not set)", file=sys.stderr)
        return 2
    try:
        subcircuits = read_subcircuits(netlist.read_text() + "\n" + (ROOT / "cells" / "pomrix.spice").read_text())
        devices = flatten(subcircuits, "xdut", "pomrix", ["vdd", "0", "ibias", "clk", "inp", "inn", "outp", "outn"])
        chosen = groups(devices)
        judged = list({device.path: device for _, members in chosen.values() for device in members}.values())
        (folder / "headroom.sp").write_text(deck(header, netlist, judged))
        done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "headroom.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
            raise HeadroomError(f"ngspice failed; see {folder / 'headroom.log'}")
        operating_points_solved(done.stdout + done.stderr)
        runs = {name: read_values(sorted(folder.glob(f"{name}_*.txt")), judged) for name, *_ in cases()}
        found = figures(chosen, runs, temperature)
        for name, (value, where) in found.items():
            print(f"{name}_margin_mv = {value:.4g}")
            print(f"* {name}: smallest at {where}")
        print(f"margin_mv = {min(value for value, _ in found.values()):.4g}")
    except (HeadroomError, NetlistError, OSError) as error:
        print(f"pomrix.headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
