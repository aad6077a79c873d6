"""Model parameters from block runs at one corner, and the model run against the transistors."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from isf import IsfError, netlist, spice

from . import ModelError, decks, fit

RUNS_AT_ONCE = 2


class Corner:
    def __init__(self, environ):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise ModelError(f"environment lacks {', '.join(missing)}")
        self.header = os.path.abspath(environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(environ["SIGNOFF_NETLIST"])
        self.folder = os.path.abspath(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise ModelError(f"unparsable supply or temperature: {error}") from error
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise ModelError(f"file not found: {path}")
        self.root = os.getcwd()
        self.osdi = os.path.join(self.root, "build", "model", "lirano.osdi")
        if not os.path.isfile(self.osdi):
            raise ModelError(f"compiled model not found: {self.osdi} (make model)")
        os.makedirs(self.folder, exist_ok=True)


def core_devices(path):
    """Varactor, coupling capacitor and gate resistor of the TANKP side of lirano_core."""
    try:
        subckts = netlist.read_subckts(path)
    except IsfError as error:
        raise ModelError(str(error)) from error
    for cell in ("lirano_core", "lirano_ind", "lirano_tail", "lirano_buf", "lirano_det"):
        if cell not in subckts:
            raise ModelError(f"subcircuit {cell} not found in {path}")
    found = {"varactor": [], "couple": [], "resistor": []}
    for line in subckts["lirano_core"].lines:
        if not line.startswith("x"):
            continue
        _, nodes, model, params = netlist.split_instance(line)
        ends = set(nodes[:2])
        if model in netlist.MOS_MODELS and nodes[0] == nodes[2] == "vtune" and nodes[1] == "vgp":
            found["varactor"].append((model, params))
        elif model == "cap_cmim" and ends == {"tankp", "vgp"}:
            found["couple"].append((model, params))
        elif model in netlist.RESISTOR_MODELS and ends == {"vbias", "vgp"}:
            found["resistor"].append((model, params))
    for name, devices in found.items():
        if len(devices) != 1:
            raise ModelError(f"expected one {name} on vgp in lirano_core, found {len(devices)}")
    return found["varactor"][0], found["couple"][0], found["resistor"][0]


def run(deck, name, folder):
    try:
        return spice.run(deck, name, folder)
    except IsfError as error:
        raise ModelError(str(error)) from error


def table(path, names):
    try:
        return spice.read_table(path, names)
    except IsfError as error:
        raise ModelError(str(error)) from error


def echoed(text, kind):
    """{(code, tune or None, quantity): value} from lines such as 'model code 3 tune 0.6 f_hz = 2.4e9'."""
    values = {}
    pattern = rf"^{kind} code (\d+)(?: tune (\S+))? (\w+) = (\S+)\s*$"
    for match in re.finditer(pattern, text, re.MULTILINE):
        code, tune, quantity, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise ModelError(f"unparsable {kind} {quantity} at code {code}: {value}") from error
        if not math.isfinite(number) or number <= 0:
            raise ModelError(f"{kind} {quantity} at code {code} is {value}")
        values[(int(code), None if tune is None else float(tune), quantity)] = number
    return values


def branch_values(text):
    values = {}
    for name in ("r_gate_ohm", "c_couple_f", "l_side_h", "r_side_ohm"):
        match = re.search(rf"^branch {name} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise ModelError(f"the branch run printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise ModelError(f"unparsable {name}: {match.group(1)}") from error
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ModelError(f"{name} is {match.group(1)}")
    return values


def varactor_curve(folder):
    data = table(os.path.join(folder, "ramp.txt"), ["v(gate)", "i_gate"])
    time, gate, current = data["time"], data["v(gate)"], data["i_gate"]
    slope = (decks.RAMP_TO_V - decks.RAMP_FROM_V) / decks.RAMP_S
    # The first 20% holds the source's start-up transient and gate voltages far below any swing.
    keep = time > 0.2 * decks.RAMP_S
    grid = np.linspace(gate[keep][0], gate[keep][-1], 221)
    capacitance = np.interp(grid, gate[keep], current[keep]) / slope
    return grid - decks.TUNE_MID, capacitance


def resonance_of(folder, code):
    data = table(os.path.join(folder, f"ac_code{code}.txt"), ["frequency", "zr", "zi"])
    admittance = 1 / (data["zr"] + 1j * data["zi"])
    return fit.crossing_frequency(data["frequency"], admittance.imag)


def small_signal(folder, operating, inductor):
    """Per code: resonance, and capacitance and conductance of all but the inductor there."""
    result = {}
    for code in decks.CODES:
        resonance = resonance_of(folder, code)
        omega = 2 * math.pi * resonance
        rest = admittance_at(folder, code, resonance, inductor)
        result[code] = {"f_hz": resonance, "c_diff_f": rest.imag / omega, "g_diff_s": rest.real,
                        "v_gate": operating[(code, None, "v_gate")]}
    return result


def admittance_at(folder, code, frequency, inductor):
    """Small-signal admittance of all but the inductor at one frequency."""
    data = table(os.path.join(folder, f"ac_code{code}.txt"), ["frequency", "zr", "zi"])
    admittance = 1 / (data["zr"] + 1j * data["zi"])
    here = (np.interp(frequency, data["frequency"], admittance.real)
            + 1j * np.interp(frequency, data["frequency"], admittance.imag))
    omega = 2 * math.pi * frequency
    return here - 1 / (2 * (inductor["r_side_ohm"] + 1j * omega * inductor["l_side_h"]))


def driven(folder):
    """Peak differential amplitude and admittance of the tank without its inductor, per drive level."""
    points = []
    for index, (code, _) in enumerate(decks.DRIVE_POINTS):
        frequency = resonance_of(folder, code)
        data = table(os.path.join(folder, f"driven{index}.txt"), ["v(tankp)", "v(tankn)", "ip", "in"])
        voltage = fit.phasor(data["time"], data["v(tankp)"] - data["v(tankn)"], frequency,
                             decks.DRIVE_START_S, decks.DRIVE_PERIODS)
        current = fit.phasor(data["time"], (data["ip"] - data["in"]) / 2, frequency,
                             decks.DRIVE_START_S, decks.DRIVE_PERIODS)
        admittance = current / voltage
        points.append({"code": code, "frequency_hz": frequency, "amplitude_v": abs(voltage),
                       "g_diff_s": admittance.real, "c_diff_f": admittance.imag / (2 * math.pi * frequency)})
    return points


def parameters(corner):
    """Model parameters and the transistor frequencies at mid tune, from this corner's block runs."""
    varactor, couple, resistor = core_devices(corner.netlist)
    jobs = {
        "small_signal": decks.small_signal_deck(corner.header, corner.netlist, corner.root),
        "transistor_low": decks.transistor_deck(corner.header, corner.netlist, corner.root, decks.CODES[:4]),
        "branch": decks.branch_deck(corner.header, corner.netlist, varactor, couple, resistor),
        "transistor_high": decks.transistor_deck(corner.header, corner.netlist, corner.root, decks.CODES[4:]),
    }
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(run, deck, f"model_{name}", corner.folder) for name, deck in jobs.items()}
        # The drive follows each code's small-signal resonance, so the AC run goes first.
        futures["small_signal"].result()
        resonance = {code: resonance_of(corner.folder, code) for code, _ in decks.DRIVE_POINTS}
        deck = decks.driven_deck(corner.header, corner.netlist, corner.root, resonance)
        futures["driven"] = pool.submit(run, deck, "model_driven", corner.folder)
        logs = {name: future.result() for name, future in futures.items()}

    transistor = echoed(logs["transistor_low"] + logs["transistor_high"], "transistor")
    reference = {code: transistor.get((code, None, "f_hz")) for code in decks.CODES}
    if None in reference.values():
        raise ModelError("a transistor run printed no frequency")
    branch = branch_values(logs["branch"])
    operating = echoed(logs["small_signal"], "operating")
    tank = small_signal(corner.folder, operating, branch)
    gate_voltage, capacitance = varactor_curve(corner.folder)
    # The swing at mid tune spans about 0.1 to 0.7 V about the channel, so that span weighs most.
    varactor_fit = fit.fit_varactor(gate_voltage, capacitance, (0.1, 0.7))

    # Fixed capacitance: all but the varactor branch, whose small-signal value the model holds too
    values = {"l_side": branch["l_side_h"], "r_side": branch["r_side_ohm"]}
    v_gate = tank[0]["v_gate"]
    v_channel = v_gate - decks.TUNE_MID
    c_varactor = float(fit.varactor_capacitance([v_channel], **varactor_fit)[0])
    c_branch = fit.series(branch["c_couple_f"], c_varactor)
    for code in decks.CODES:
        values[f"c_code{code}"] = 2 * tank[code]["c_diff_f"] - c_branch
        values[f"g_code{code}"] = -tank[code]["g_diff_s"]

    # Large-signal terms of the pair: the driven runs less the varactor branch's own change
    levels = driven(corner.folder)
    for level in levels:
        at_drive = admittance_at(corner.folder, level["code"], level["frequency_hz"], branch)
        c_side = fit.branch_capacitance(level["amplitude_v"] / 2, v_channel, branch["c_couple_f"], varactor_fit)
        level["c_branch_side_f"] = c_side
        level["c_shift_f"] = (level["c_diff_f"] - at_drive.imag / (2 * math.pi * level["frequency_hz"])
                              - (c_side - c_branch) / 2)
        level["g_shift_s"] = level["g_diff_s"] - at_drive.real
    low = [level for level in levels if level["code"] == decks.CODES[0]]
    high = [level for level in levels if level["code"] == decks.CODES[-1]]
    values["g_pair"], values["i_limit"] = fit.fit_limiter([level["amplitude_v"] for level in low],
                                                          [level["g_shift_s"] for level in low],
                                                          values["g_code0"])
    for name, group in (("c_cubic_low", low), ("c_cubic_high", high)):
        values[name] = fit.cubic_term([level["amplitude_v"] for level in group],
                                      [level["c_shift_f"] for level in group])
    values.update({"c_couple": branch["c_couple_f"], "r_gate": branch["r_gate_ohm"], "v_gate": v_gate,
                   **varactor_fit, "v_logic": corner.vdd})
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
    for code in decks.CODES:
        if values[f"c_code{code}"] <= 0:
            raise ModelError(f"fixed capacitance at code {code} is {values[f'c_code{code}']:.3e} F")
    details = {"tank": tank, "driven": levels, "c_varactor_mid": c_varactor,
               "transistor_vpp": {code: transistor.get((code, None, "vpp_v")) for code in decks.CODES}}
    return values, reference, details


def run_model(osdi, values, vdd, temp, folder, points, name="model_run"):
    """Frequency and swing of the model at each (code, tune) point."""
    text = run(decks.model_deck(osdi, values, vdd, temp, points), name, folder)
    found = echoed(text, "model")
    frequency = {}
    swing = {}
    for code, tune in points:
        key = (code, float(tune))
        if (*key, "f_hz") not in found or (*key, "vpp_v") not in found:
            raise ModelError(f"the model run printed no frequency or swing at code {code}, tune {tune} V")
        frequency[key] = found[(*key, "f_hz")]
        swing[key] = found[(*key, "vpp_v")]
    return frequency, swing
