import re

import numpy as np

PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))


def devices(netlist, subckt):
    """{instance: {terminal: node}} for every sg13 MOS instance of one subcircuit, in d g s b order."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s+(.*?)$(.*?)^\.ends", netlist)
    if not body:
        raise ValueError(f"subcircuit {subckt} is not in the netlist")
    found = {}
    for line in body.group(2).splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower().startswith("sg13_"):
            found[words[0]] = dict(zip("dgsb", words[1:5]))
    if not found:
        raise ValueError(f"subcircuit {subckt} holds no MOS device")
    return found


def worst(found, voltages):
    """(volts, instance, pair) of the largest voltage between any two terminals of any device.

    voltages maps each node name (as in the subcircuit) to its waveform."""
    best = (-1.0, "", "")
    for name, terminals in found.items():
        for first, second in PAIRS:
            try:
                across = np.asarray(voltages[terminals[first]]) - np.asarray(voltages[terminals[second]])
            except KeyError as error:
                raise ValueError(f"no waveform for node {error} of {name}") from None
            if across.size == 0 or not np.all(np.isfinite(across)):
                raise ValueError(f"the waveform across {name} {first}{second} is empty or not finite")
            peak = float(np.max(np.abs(across)))
            if peak > best[0]:
                best = (peak, name, f"V{first.upper()}{second.upper()}")
    return best
