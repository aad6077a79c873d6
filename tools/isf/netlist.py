"""Reading subcircuits, devices and nets from a SPICE netlist."""

import re
from dataclasses import dataclass, field

from . import IsfError, spice

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str       # flattened instance name, e.g. xcore.xm1
    model: str
    nets: list      # flattened nets in port order
    params: dict
    cell: str       # top-level cell the device sits in


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]|^[;$]", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise IsfError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subckts(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise IsfError(f"cannot read netlist {path}: {error.strerror}") from error

    subckts = {}
    current = None
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise IsfError(f"unparsable .subckt line in {path}: {line}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subckt(words[1], ports)
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    return subckts


def split_instance(line):
    """Instance name, nodes, model and parameters of an X line."""
    text = re.sub(r"\s*=\s*", "=", line)
    words = text.split()
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
    if len(positional) < 3:
        raise IsfError(f"unparsable instance line: {line}")
    return positional[0], positional[1:-1], positional[-1], params


def flatten(subckts, cell, prefix, port_nets, top_cell=None, depth=0):
    """Devices of a cell with nets named as ngspice names them from the top level."""
    if cell not in subckts:
        raise IsfError(f"subcircuit {cell} not found in the netlist")
    if depth > 10:
        raise IsfError(f"subcircuit nesting too deep at {cell}")
    sub = subckts[cell]
    if len(port_nets) != len(sub.ports):
        raise IsfError(f"{cell} has {len(sub.ports)} ports, harness gives {len(port_nets)}")
    mapping = dict(zip(sub.ports, port_nets))
    top_cell = top_cell or cell

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{prefix}.{name}"

    devices = []
    for line in sub.lines:
        if line.startswith("."):
            continue
        if not line.startswith("x"):
            continue
        name, nodes, model, params = split_instance(line)
        full = f"{prefix}.{name}"
        if model in subckts and model not in MOS_MODELS + RESISTOR_MODELS:
            devices += flatten(subckts, model, full, [net(n) for n in nodes], top_cell, depth + 1)
        else:
            devices.append(Device(full, model, [net(n) for n in nodes], params, top_cell))
    return devices


def internal_nets(devices):
    nets = set()
    for device in devices:
        nets.update(device.nets)
    return nets


ADDITIVE = ("w", "ng", "as", "ad", "ps", "pd")


def merge_parallel(devices):
    """One MOS for each set of fingers that share their nets, model and length.

    An extracted netlist has a device per finger. Their noise adds exactly as that of one device of the
    summed width, so the estimate probes each group once.
    """
    groups = {}
    merged = []
    for device in devices:
        if device.model not in MOS_MODELS:
            merged.append(device)
            continue
        device = canonical(device)
        fixed = tuple(sorted((key, value) for key, value in device.params.items() if key not in ADDITIVE))
        key = (device.model, device.cell, tuple(device.nets), fixed)
        if key not in groups:
            groups[key] = Device(device.name, device.model, list(device.nets), dict(device.params), device.cell)
            merged.append(groups[key])
            continue
        target = groups[key]
        for name in ADDITIVE:
            if name == "ng" or name in device.params or name in target.params:
                total = (spice.si_value(target.params.get(name, "1" if name == "ng" else "0"))
                         + spice.si_value(device.params.get(name, "1" if name == "ng" else "0")))
                target.params[name] = f"{total:.6g}"
    return merged


SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def canonical(device):
    """The same MOS with source and drain in sorted order, since layout draws fingers both ways."""
    drain, gate, source, bulk = device.nets
    if drain <= source:
        return device
    params = {SWAPPED.get(key, key): value for key, value in device.params.items()}
    return Device(device.name, device.model, [source, gate, drain, bulk], params, device.cell)


def write_merged(path, cell, output, note="parallel fingers merged"):
    """A copy of a netlist whose cell has its parallel MOS fingers merged, for faster transients."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise IsfError(f"subcircuit {cell} not found in {path}")
    devices, others = [], []
    for line in subckts[cell].lines:
        words = line.split()
        if line.startswith("x") and words and split_instance(line)[2] in MOS_MODELS:
            name, nodes, model, params = split_instance(line)
            devices.append(Device(name, model, nodes, params, cell))
        else:
            others.append(line)
    merged = merge_parallel(devices)
    body = others + [" ".join([device.name] + device.nets + [device.model]
                              + [f"{key}={value}" for key, value in device.params.items()])
                     for device in merged]
    lines = []
    for name, sub in subckts.items():
        lines.append(f".subckt {name} {' '.join(sub.ports)}")
        lines += body if name == cell else sub.lines
        lines.append(f".ends {name}")
    with open(output, "w") as handle:
        handle.write(f"* {cell} from {path}, {note}\n" + "\n".join(lines) + "\n")
    return len(devices), len(merged)


def source_of(path, cell):
    """Whether a cell in signoff's netlist is its schematic or its extracted layout."""
    try:
        with open(path) as handle:
            lines = handle.read().lower().splitlines()
    except OSError as error:
        raise IsfError(f"cannot read netlist {path}: {error.strerror}") from error
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == cell:
            comments = [text for text in lines[max(0, index - 3):index] if text.startswith("*")]
            note = " ".join(comments)
            if "extract" in note or "layout" in note or "pex" in note:
                return "extracted"
            return "schematic"
    raise IsfError(f"subcircuit {cell} not found in {path}")
