"""Block of each device in the channel's flat extraction, and of each device's noise.

The tile is extracted as one flat subcircuit whose devices are renumbered, so a device is
placed by the nets it touches: an inner net keeps its block's instance name as a prefix
(xservo_tail), and nets that Magic leaves unnamed join devices into one group.
"""
import re
from pathlib import Path

from .coupling import NetlistError, joined_lines

PREFIXES = {"xdda_": "dda", "xservo_": "servo", "xfb_": "divider", "xbias_": "bias"}
SHARED = {"vdd", "vss", "iref", "vcm", "inp", "inn", "out", "nn", "tap", "vbp", "vbpc", "fast", "pd"}
BIAS_NETS = {"vdd", "vss", "iref", "vbp", "vbpc", "pd"}
# the servo holds out at vcm in power-down and carries the fast pin's capacitor
SERVO_NETS = [{"out", "vcm", "pd", "vss"}, {"fast", "vss"}]
CAPACITORS = {frozenset(("nn", "vcm")): "servo", frozenset(("tap", "out")): "divider"}
HIERARCHICAL = re.compile(r"\.xch\.(xdda|xservo|xfb|xbias)\.")
FLAT = re.compile(r"\.xch\.(x[0-9]+)\.")
INSTANCES = {"xdda": "dda", "xservo": "servo", "xfb": "divider", "xbias": "bias"}


def _devices(text, subckt):
    devices, inside = {}, False
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 3:
                raise NetlistError(f"device line '{line}' has no nets")
            devices[head] = (positional[:-1], positional[-1])
    if not devices:
        raise NetlistError(f"no devices in subcircuit '{subckt}'")
    return devices


def _prefix_block(net):
    for prefix, block in PREFIXES.items():
        if net.startswith(prefix):
            return block
    return None


def _rule_block(devices, members):
    """Block of a group of devices that touches no inner net of any block."""
    nets = {net for name in members for net in devices[name][0]}
    models = {devices[name][1] for name in members}
    if models == {"rppd"} and all(devices[name][0][2] == "vcm" for name in members):
        return "divider"
    if models == {"cap_cmim"} and len(members) == 1 and frozenset(nets) in CAPACITORS:
        return CAPACITORS[frozenset(nets)]
    named = {net for net in nets if net in SHARED}
    mos = models <= {"sg13_hv_pmos", "sg13_hv_nmos"}
    if mos and any(named == servo for servo in SERVO_NETS):
        return "servo"
    if named and named <= BIAS_NETS and models <= {"rppd", "sg13_hv_pmos", "sg13_hv_nmos"}:
        return "bias"
    return None


def device_blocks(text, subckt="channel"):
    """{device name: block} for every device of subckt."""
    devices = _devices(text, subckt)
    group = {name: name for name in devices}

    def root(name):
        while group[name] != name:
            group[name] = group[group[name]]
            name = group[name]
        return name

    by_net = {}
    for name, (nets, _) in devices.items():
        for net in nets:
            if net not in SHARED and _prefix_block(net) is None:
                by_net.setdefault(net, []).append(name)
    for names in by_net.values():
        for name in names[1:]:
            group[root(name)] = root(names[0])

    members = {}
    for name in devices:
        members.setdefault(root(name), []).append(name)

    blocks = {}
    for names in members.values():
        found = {_prefix_block(net) for name in names for net in devices[name][0]} - {None}
        if len(found) > 1:
            raise NetlistError(f"devices {', '.join(sorted(names))} touch inner nets of "
                               f"{', '.join(sorted(found))}")
        block = found.pop() if found else _rule_block(devices, names)
        if block is None:
            raise NetlistError(f"devices {', '.join(sorted(names))} belong to no block")
        blocks.update((name, block) for name in names)
    return blocks


def read_device_blocks(folder, subckt="channel"):
    path = Path(folder) / "cells.spice"
    try:
        return device_blocks(path.read_text(), subckt)
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None


def noise_block(name, blocks):
    """Block of a noise vector's device, from its hierarchical or its flat name."""
    match = HIERARCHICAL.search(name)
    if match:
        return INSTANCES[match.group(1)]
    match = FLAT.search(name)
    if match and blocks is not None and match.group(1) in blocks:
        return blocks[match.group(1)]
    return None


def noise_groups(totals, folder):
    """{block: noise vector names}, with the electrodes as a group of their own.

    On a flat extraction the devices are placed from the run folder's cells.spice.
    """
    flat = any(FLAT.search(name) for name in totals)
    blocks = read_device_blocks(folder) if flat else None
    groups = {}
    for name in totals:
        block = "electrodes" if (".xep." in name or ".xen." in name) else noise_block(name, blocks)
        if block is not None:
            groups.setdefault(block, []).append(name)
    return groups
