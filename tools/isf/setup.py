"""Environment, cells and the nets and sources that the estimate works on."""

import os
import re

from . import IsfError, harness, netlist, spice

PAIR_GATES = ("xcore.gp", "xcore.gn")
VARACTOR_GATES = ("xcore.vgp", "xcore.vgn")
RAILS = ("0", "vdd")
KICK_PAIR_GATES = False


class Setup:
    def __init__(self, environ):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise IsfError(f"environment lacks {', '.join(missing)}")
        self.header = os.path.abspath(environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(environ["SIGNOFF_NETLIST"])
        self.folder = os.path.abspath(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        try:
            self.temp_k = float(environ["SIGNOFF_TEMP"]) + 273.15
        except ValueError as error:
            raise IsfError(f"unparsable SIGNOFF_TEMP: {environ['SIGNOFF_TEMP']}") from error
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise IsfError(f"file not found: {path}")
        os.makedirs(self.folder, exist_ok=True)

        subckts = netlist.read_subckts(self.netlist)
        for cell in ("lirano_core", "lirano_ind", "lirano_tail", "lirano_buf", "lirano_det"):
            if cell not in subckts:
                raise IsfError(f"subcircuit {cell} not found in {self.netlist}")
        self.source = netlist.source_of(self.netlist, "lirano_core")
        # An extracted core has a MOS for each finger (196 against 45 in the schematic, which set the time of a run).
        # Its fingers are merged for the runs, and its parasitic capacitors are kept as they are.
        self.given_netlist = self.netlist
        self.netlist = os.path.join(self.folder, "cells_merged.spice")
        self.fingers, self.devices_merged = netlist.write_merged(self.given_netlist, "lirano_core", self.netlist)
        subckts = netlist.read_subckts(self.netlist)
        self.core = netlist.merge_parallel(
            netlist.flatten(subckts, "lirano_core", "xcore", harness.CORE_PORTS))
        self.tail = netlist.merge_parallel(
            netlist.flatten(subckts, "lirano_tail", "xtail", harness.TAIL_PORTS))
        self.inductance = side_inductance(subckts["lirano_ind"])

        core_nets = netlist.internal_nets(self.core)
        for net in PAIR_GATES + VARACTOR_GATES:
            if net not in core_nets:
                raise IsfError(f"net {net.split('.')[1]} not found in lirano_core")

        mos = [device for device in self.core + self.tail if device.model in netlist.MOS_MODELS]
        self.kicked = ["tankp", "tankn", "tail"] + self.gates_kicked() + tail_inner_nets(mos)

        self.devices = [device for device in mos
                        if device.nets[0] in self.kicked or device.nets[2] in self.kicked]
        if not any(device.cell == "lirano_core" for device in self.devices):
            raise IsfError("no MOS of lirano_core has its channel on a kicked net")
        self.resistors = [device for device in self.core + self.tail
                          if device.model in netlist.RESISTOR_MODELS
                          and (device.nets[0] in self.kicked or device.nets[1] in self.kicked)]
        self.gate_nets = sorted({device.nets[1] for device in self.devices
                                 if device.cell == "lirano_tail" and device.nets[1].startswith("xtail.")
                                 and device.nets[1] not in self.kicked})
        check_junctions(self.devices)
        self.saved = sorted({net for device in self.devices + self.resistors
                             for net in device.nets if net != "0"} | {"tankp", "tankn"})

    def gates_kicked(self):
        # Only the gate rppd use the pair-gate ISF, and a run with the gates
        # kicked put them 30 dB below the total, so by default we save the runs.
        return list(PAIR_GATES) if KICK_PAIR_GATES else []


def tail_inner_nets(mos):
    inner = set()
    for device in mos:
        if device.cell != "lirano_tail":
            continue
        drain, _, source, _ = device.nets
        for near, far in ((drain, source), (source, drain)):
            if near == "tail" and far not in RAILS + ("tail",) and far.startswith("xtail."):
                inner.add(far)
    return sorted(inner)


def check_junctions(devices):
    for device in devices:
        for key in ("as", "ad"):
            if key in device.params:
                area = spice.si_value(device.params[key])
                if area > 1e-9:
                    raise IsfError(f"{device.name} has {key}={device.params[key]}, "
                                   "over 1000 um2 of junction; a unit slip is likely")


def side_inductance(sub):
    """Inductance from TANKP to the centre tap, from the L lines of lirano_ind."""
    total = 0.0
    for line in sub.lines:
        if line.startswith("l"):
            words = re.sub(r"\s*=\s*", "=", line).split()
            if len(words) < 4:
                raise IsfError(f"unparsable inductor line in lirano_ind: {line}")
            total += spice.si_value(words[3])
    if total <= 0:
        raise IsfError("lirano_ind has no inductor")
    return total / 2


def group(device):
    if device.model in netlist.RESISTOR_MODELS:
        return "bias"
    if device.cell == "lirano_tail":
        return "tail"
    ends = {device.nets[0], device.nets[2]}
    return "pair" if ends & {"tankp", "tankn"} and "tail" in ends else "core"


