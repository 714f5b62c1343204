"""Largest voltage across any two terminals of the devices of a subcircuit, from its netlist and waveforms."""

import re

import numpy as np

from twinloop.measure import MeasureError

TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3, "rsil": 3, "rhigh": 3}
# estimated wiring, not a device
WIRING = {"cparasitic", "rparasitic"}


def devices(netlist, subckt):
    """(name, nets) of every device in a subcircuit of a flat SPICE netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{subckt}\s+(.*?)$(.*?)^\.ends", netlist)
    if not found:
        raise MeasureError(f"no subcircuit {subckt}")
    ports = found.group(1).split()
    result = []
    for line in found.group(2).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*") or not words[0][0].lower() == "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1].lower()
        if model in WIRING:
            continue
        if model not in TERMINALS:
            raise MeasureError(f"unknown device model {model} in {words[0]}")
        result.append((words[0], plain[:TERMINALS[model]]))
    return ports, result


def largest(netlist, subckt, instance_line, columns):
    """Largest terminal-to-terminal voltage over the run, with its device and pair.

    instance_line is the deck's line that places the subcircuit; columns maps waveform names (v(net),
    v(xinst.net)) to arrays. Ground is 0 V. A terminal whose waveform is missing fails.
    """
    ports, found = devices(netlist, subckt)
    words = [word for word in instance_line.split() if "=" not in word]
    instance, outer = words[0].lower(), words[1:1 + len(ports)]
    if len(outer) != len(ports):
        raise MeasureError("the instance line does not connect every port")
    outside = dict(zip(ports, outer))

    def wave(net):
        name = outside.get(net)
        if name in ("0", "gnd"):
            return 0.0
        key = f"v({name})" if name else f"v({instance}.{net})"
        if key.lower() not in columns:
            raise MeasureError(f"no waveform {key} for the stress check")
        return columns[key.lower()]

    worst = (-1.0, None, None)
    for name, nets in found:
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                value = float(np.max(np.abs(np.asarray(wave(nets[first])) - wave(nets[second]))))
                if value > worst[0]:
                    worst = (value, name, (nets[first], nets[second]))
    if worst[1] is None:
        raise MeasureError("no device to check")
    return worst
