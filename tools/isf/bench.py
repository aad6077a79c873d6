"""The pnoise command bench: ISF by charge kicks, device noise by .noise, and their sum."""

import concurrent.futures
import json
import math
import os
import re
import resource

import numpy as np

from . import IsfError, harness, netlist, noise, spice, waveform

OFFSET_HZ = 1e6
PHASES = 16
CODES = (0, 7)
VTUNE = 0.6
VBIAS = 1.0
STEP_V = 0.02
SETTLE_S = 100e-9
KICK_PERIODS = 16           # periods between kicks
READ_WINDOW_S = 2e-9
KICK_FRACTION = 4e-3        # kick charge as a share of the tank's q_max
DC_CURRENT = 2e-6           # static injection that gives each net's mean ISF
KICK_PAIR_GATES = False
LINEARITY_SCALE = 2.0
MAX_STEP_PERIODS = 1 / 80   # transient step limit, in periods
PLAN_FREQUENCY_HZ = 2.44e9
LOWEST_FREQUENCY_HZ = 2.1e9  # sizes the kick runs
AMPLITUDE_DRIFT = 0.01
WORKERS = 2

PAIR_GATES = ("xcore.gp", "xcore.gn")
FM_PROBES = {"fm": "all bias nets", "fm_tune": "VTUNE pin", "fm_varactor": "varactor gates",
             "fm_var": "VTUNE pin and varactor gates", "fm_pair": "pair gates"}
VARACTOR_GATES = ("xcore.vgp", "xcore.vgn")
RAILS = ("0", "vdd")
DEVICE_SWEEP = "dec 1 1e6 1e9"


class Setup:
    """Environment, cells and the nets and sources the estimate works on."""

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
        for cell in ("lirano_core", "lirano_ind", "lirano_tail"):
            if cell not in subckts:
                raise IsfError(f"subcircuit {cell} not found in {self.netlist}")
        self.core = netlist.flatten(subckts, "lirano_core", "xcore", harness.CORE_PORTS)
        self.tail = netlist.flatten(subckts, "lirano_tail", "xtail", harness.TAIL_PORTS)
        self.inductance = side_inductance(subckts["lirano_ind"])

        core_nets = netlist.internal_nets(self.core)
        for net in PAIR_GATES + VARACTOR_GATES:
            if net not in core_nets:
                raise IsfError(f"net {net.split('.')[1]} not found in lirano_core")

        mos = [device for device in self.core + self.tail if device.model in netlist.MOS_MODELS]
        tail_mos = [device for device in mos if device.cell == "lirano_tail"]
        inner = []
        for device in tail_mos:
            drain, _, source, _ = device.nets
            for near, far in ((drain, source), (source, drain)):
                if near == "tail" and far not in RAILS + ("tail",) and far.startswith("xtail."):
                    inner.append(far)
        # Only the gate rppd use the pair-gate ISF, and a run with the gates
        # kicked put them 30 dB below the total, so by default we save the runs.
        gates = list(PAIR_GATES) if KICK_PAIR_GATES else []
        self.kicked = ["tankp", "tankn", "tail", *gates] + sorted(set(inner))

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
        for device in self.devices:
            for key in ("as", "ad"):
                if key in device.params:
                    area = spice.si_value(device.params[key])
                    if area > 1e-9:
                        raise IsfError(f"{device.name} has {key}={device.params[key]}, "
                                       "over 1000 um2 of junction; a unit slip is likely")
        self.saved = sorted({net for device in self.devices + self.resistors
                             for net in device.nets if net != "0"} | {"tankp", "tankn"})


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


def parallel(jobs):
    """Run (function, arguments) jobs, at most WORKERS ngspice at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


class Estimate:
    """The estimate for one bank code."""

    def __init__(self, setup, code):
        self.setup = setup
        self.code = code
        self.notes = []

    def transient(self, name, tstop, kicks=None, vtune=VTUNE, vbias=VBIAS, saves=None):
        setup = self.setup
        saves = saves or ["tankp", "tankn"]
        output = f"{name}.txt"
        tmax = MAX_STEP_PERIODS / PLAN_FREQUENCY_HZ
        deck = harness.transient_deck(
            f"lirano pnoise {name}", setup.header, setup.netlist, self.code, vtune, vbias,
            tstop, tmax, kicks or {}, saves, output)
        spice.run(deck, name, setup.folder)
        path = os.path.join(setup.folder, output)
        table = spice.read_table(path, [f"v({net})" for net in saves])
        os.remove(path)
        return table

    def differential(self, table):
        return table["time"], table["v(tankp)"] - table["v(tankn)"]

    def run(self):
        setup = self.setup
        tag = f"code{self.code}"
        spacing_guess = KICK_PERIODS / LOWEST_FREQUENCY_HZ
        tstop = SETTLE_S + (PHASES + 1.5) * spacing_guess

        steps = [("vtune_up", VTUNE + STEP_V, VBIAS), ("vtune_down", VTUNE - STEP_V, VBIAS),
                 ("vbias_up", VTUNE, VBIAS + STEP_V), ("vbias_down", VTUNE, VBIAS - STEP_V)]
        jobs = [(self.transient, (f"{tag}_ref", tstop, None, VTUNE, VBIAS, setup.saved))]
        jobs += [(self.transient, (f"{tag}_{name}", SETTLE_S, None, vtune, vbias))
                 for name, vtune, vbias in steps]
        jobs += [(self.transient, (f"{tag}_dc_{net}", SETTLE_S, {net: DC_CURRENT}))
                 for net in setup.kicked]
        reference, *stepped = parallel(jobs)
        injected = stepped[len(steps):]
        stepped = stepped[:len(steps)]

        time, diff = self.differential(reference)
        self.t_period = waveform.period(time, diff, SETTLE_S - 20e-9, SETTLE_S)
        self.frequency = 1 / self.t_period
        late = waveform.amplitude(time, diff, SETTLE_S - 10e-9, SETTLE_S)
        early = waveform.amplitude(time, diff, SETTLE_S - 20e-9, SETTLE_S - 10e-9)
        final = waveform.amplitude(time, diff, tstop - 10e-9, tstop)
        if late < 0.05:
            raise IsfError(f"{tag}: no oscillation (differential amplitude {late:.3g} V)")
        drift = max(abs(late - early), abs(final - late)) / late
        if drift > AMPLITUDE_DRIFT:
            raise IsfError(f"{tag}: envelope not settled at {SETTLE_S * 1e9:.0f} ns "
                           f"(moves {drift * 100:.2f}%)")
        self.amplitude = late

        frequencies = []
        for table in stepped:
            t, d = self.differential(table)
            frequencies.append(1 / waveform.period(t, d, SETTLE_S - 20e-9, SETTLE_S))
        self.k_tune = (frequencies[0] - frequencies[1]) / (2 * STEP_V)
        k_vbias = (frequencies[2] - frequencies[3]) / (2 * STEP_V)
        self.k_varactor_gate = -self.k_tune
        self.k_pair_gate = k_vbias - self.k_varactor_gate

        # A kick's slow tail (amplitude recovery, gate bias through rppd)
        # outlasts the kick spacing, so each net's mean ISF comes from the
        # frequency shift under a small static current instead.
        f_nominal = 1 / waveform.period(time, diff, SETTLE_S - 20e-9, SETTLE_S)
        self.mean_h = {}
        for net, table in zip(setup.kicked, injected):
            t, d = self.differential(table)
            shifted = 1 / waveform.period(t, d, SETTLE_S - 20e-9, SETTLE_S)
            self.mean_h[net] = 2 * math.pi * (shifted - f_nominal) / DC_CURRENT

        omega = 2 * math.pi * self.frequency
        self.q_max = (self.amplitude / 2) / (omega ** 2 * setup.inductance)
        charge = KICK_FRACTION * self.q_max

        rising = waveform.crossings(time, diff)
        rising = rising[rising > SETTLE_S]
        needed = (PHASES - 1) * KICK_PERIODS + 2
        if len(rising) < needed:
            raise IsfError(f"{tag}: reference run too short for {PHASES} kicks")
        self.kick_times = np.array([rising[k * KICK_PERIODS] + k / PHASES * self.t_period
                                    for k in range(PHASES)])
        self.phase_times = rising[0] + np.arange(PHASES) / PHASES * self.t_period
        if self.kick_times[-1] + KICK_PERIODS * self.t_period > tstop:
            raise IsfError(f"{tag}: the last kick cannot settle before the end of the run "
                           f"({self.frequency / 1e9:.3f} GHz is below the planned range)")

        def kicks(net, scale=1.0):
            sources = {other: [] for other in setup.kicked}
            sources[net] = [(time, scale * charge) for time in self.kick_times]
            return sources

        jobs = [(self.transient, (f"{tag}_kick_{net}", tstop, kicks(net))) for net in setup.kicked]
        if self.code == CODES[0]:
            jobs.append((self.transient, (f"{tag}_kick_tankp_x2", tstop, kicks("tankp", LINEARITY_SCALE))))
        kicked = parallel(jobs)

        reference_wave = (time, diff)
        self.h = {}
        self.settle = {}
        for net, table in zip(setup.kicked, kicked):
            steps_rad, drifts = waveform.phase_steps(
                reference_wave, self.differential(table), self.t_period, self.kick_times, READ_WINDOW_S)
            kicked_h = steps_rad / charge
            self.h[net] = kicked_h - np.mean(kicked_h) + self.mean_h[net]
            peak = np.max(np.abs(steps_rad))
            self.settle[net] = float(np.max(np.abs(drifts)) / peak) if peak > 0 else 0.0
        self.linearity = None
        if len(kicked) > len(setup.kicked):
            steps_rad, _ = waveform.phase_steps(
                reference_wave, self.differential(kicked[-1]), self.t_period, self.kick_times, READ_WINDOW_S)
            scaled = steps_rad / (LINEARITY_SCALE * charge)
            scaled = scaled - np.mean(scaled)
            base = self.h["tankp"] - np.mean(self.h["tankp"])
            self.linearity = float(np.max(np.abs(scaled - base)) / np.max(np.abs(base)))

        self.bias = {net: np.interp(self.phase_times, time, reference[f"v({net})"]) for net in setup.saved}
        self.noise_sum()
        return self

    def voltage(self, net, k):
        return 0.0 if net == "0" else float(self.bias[net][k])

    def h_of(self, net):
        if net in self.h:
            return self.h[net]
        if net not in RAILS:
            self.notes.append(f"net {net} not kicked, its ISF taken as zero")
        return np.zeros(PHASES)

    def noise_sum(self):
        setup = self.setup
        tag = f"code{self.code}"
        probes = []

        for i, device in enumerate(setup.devices):
            for k in range(PHASES):
                name = f"d{i}p{k}"
                nodes = [f"{name}_{pin}" for pin in "dgsb"]
                circuit = [
                    f"v{name}d {nodes[0]} 0 {self.voltage(device.nets[0], k):.6f}",
                    f"v{name}g {nodes[1]} 0 {self.voltage(device.nets[1], k):.6f} ac 1",
                    f"v{name}s {nodes[2]} 0 {self.voltage(device.nets[2], k):.6f}",
                    f"v{name}b {nodes[3]} 0 {self.voltage(device.nets[3], k):.6f}",
                    harness.device_line(name, nodes, device.model, device.params),
                    f"h{name} {name}_out 0 v{name}d 1",
                ]
                probes.append((name, circuit, f"{name}_out", f"v{name}g", DEVICE_SWEEP))

        for i, device in enumerate(setup.resistors):
            name = f"r{i}"
            nodes = [f"{name}_{index}" for index in range(len(device.nets))]
            circuit = [f"v{name}a {nodes[0]} 0 {self.voltage(device.nets[0], 0):.6f} ac 1"]
            circuit += [f"v{name}{index} {node} 0 {self.voltage(net, 0):.6f}"
                        for index, (node, net) in enumerate(zip(nodes[1:], device.nets[1:]), 1)]
            circuit += [harness.device_line(name, nodes, device.model, device.params),
                        f"h{name} {name}_out 0 v{name}a 1"]
            probes.append((name, circuit, f"{name}_out", f"v{name}a", DEVICE_SWEEP))

        checked = [device for device in setup.core if device.model == "rppd"][:1]
        if not checked:
            raise IsfError("lirano_core has no rppd to check the resistor noise with")
        nodes = ["rcheck_a", "rcheck_b", "0"]
        probes.append(("rcheck", [f"vrchecka rcheck_a 0 {VBIAS} ac 1", f"vrcheckb rcheck_b 0 {VBIAS}",
                                  harness.device_line("rcheck", nodes, "rppd", checked[0].params),
                                  "hrcheck rcheck_out 0 vrchecka 1"],
                       "rcheck_out", "vrchecka", DEVICE_SWEEP))

        tank_sweep = f"dec 1 {self.frequency:.6e} {10 * self.frequency:.6e}"
        tank = ["vindc ind_c 0 {vdd}", "vindp ind_p 0 {vdd} ac 1", "vindn ind_n 0 {vdd} ac 1",
                "xindalone ind_p ind_n ind_c lirano_ind",
                "hindp ind_pout 0 vindp 1", "hindn ind_nout 0 vindn 1"]
        probes.append(("tankp", tank, "ind_pout", "vindp", tank_sweep))
        probes.append(("tankn", [], "ind_nout", "vindn", tank_sweep))

        common_vg = "(v(xcore.vgp)+v(xcore.vgn))/2"
        common_g = "(v(xcore.gp)+v(xcore.gn))/2"
        varactor = f"{self.k_tune:.6e}*v(vtune)+{self.k_varactor_gate:.6e}*{common_vg}"
        pair = f"{self.k_pair_gate:.6e}*{common_g}"
        circuit = harness.cells_and_bias(self.code, VTUNE, VBIAS, settle_pwl=False, vbias_ac=True)
        circuit += [f"bfm fm 0 v={varactor}+{pair}", f"bfm_var fm_var 0 v={varactor}",
                    f"bfm_pair fm_pair 0 v={pair}", f"bfm_tune fm_tune 0 v={self.k_tune:.6e}*v(vtune)",
                    f"bfm_varactor fm_varactor 0 v={self.k_varactor_gate:.6e}*{common_vg}"]
        bias_sweep = f"dec 1 {OFFSET_HZ:.6e} {10 * OFFSET_HZ:.6e}"
        for index, name in enumerate(FM_PROBES):
            probes.append((name, circuit if index == 0 else [], name, "vvbias", bias_sweep))
        for index, net in enumerate(setup.gate_nets):
            probes.append((f"gate{index}", [], net, "vvbias", bias_sweep))

        deck = harness.noise_deck(f"lirano pnoise {tag} noise", setup.header, setup.netlist, probes)
        text = spice.run(deck, f"{tag}_noise", setup.folder)
        results = spice.read_noise(text, [probe[0] for probe in probes])
        self.combine(results)

    def combine(self, results):
        setup = self.setup
        groups = {"pair": 0.0, "tail": 0.0, "tank": 0.0, "bias": 0.0, "core": 0.0}
        self.sources = []
        self.parts = {}
        self.resistor_check = {}

        gate_density = {net: results[f"gate{index}"][0, 1] ** 2
                        for index, net in enumerate(setup.gate_nets)}
        for i, device in enumerate(setup.devices):
            white, flicker, gm = [], [], []
            for k in range(PHASES):
                rows = results[f"d{i}p{k}"]
                density = rows[:, 1] ** 2
                w, f = noise.fit_white_flicker(rows[:, 0], density)
                white.append(w)
                flicker.append(f / OFFSET_HZ)
                gm.append(rows[0, 1] / rows[0, 2] if rows[0, 2] > 0 else 0.0)
            h = self.h_of(device.nets[0]) - self.h_of(device.nets[2])
            parts = {
                "white": noise.source_density(h, np.array(white), 0.0, OFFSET_HZ),
                "flicker": noise.source_density(h, 0.0, np.array(flicker), OFFSET_HZ),
            }
            gate = device.nets[1]
            if gate in gate_density:
                coherent = np.mean(h * np.array(gm)) ** 2 * gate_density[gate]
                parts["gate"] = coherent / (2 * (2 * math.pi * OFFSET_HZ) ** 2)
            value = sum(parts.values())
            groups[group(device)] += value
            self.sources.append((device.name, group(device), value))
            self.parts[device.name] = parts

        # The bias probe relies on the kit's rppd making noise in .noise.
        rows = results["rcheck"]
        white, _ = noise.fit_white_flicker(rows[:, 0], rows[:, 1] ** 2)
        self.rppd_ratio = white / (4 * noise.BOLTZMANN * setup.temp_k * rows[0, 1] / rows[0, 2])
        if not 0.5 < self.rppd_ratio < 2:
            raise IsfError(f"rppd reads {self.rppd_ratio:.2f} times 4kT/R in .noise; "
                           "the bias-network noise would be wrong")

        for i, device in enumerate(setup.resistors):
            rows = results[f"r{i}"]
            w, f = noise.fit_white_flicker(rows[:, 0], rows[:, 1] ** 2)
            conductance = rows[0, 1] / rows[0, 2] if rows[0, 2] > 0 else 0.0
            thermal = 4 * noise.BOLTZMANN * setup.temp_k * conductance
            self.resistor_check[device.name] = w / thermal if thermal > 0 else float("nan")
            if w < 0.5 * thermal:
                self.notes.append(f"{device.name} reads {w:.3g} A2/Hz against 4kT/R {thermal:.3g}; "
                                  "4kT/R used")
                w = thermal
            h = self.h_of(device.nets[0]) - self.h_of(device.nets[1])
            h = h - np.mean(h)
            value = noise.source_density(h, w, f / OFFSET_HZ, OFFSET_HZ)
            groups["bias"] += value
            self.sources.append((device.name, "bias", value))

        for net in ("tankp", "tankn"):
            density = results[net][0, 1] ** 2
            value = noise.source_density(self.h[net], density, 0.0, OFFSET_HZ)
            groups["tank"] += value
            self.sources.append((f"xind.{net}", "tank", value))

        fm = {name: results[name][0, 1] ** 2 for name in FM_PROBES}
        groups["bias"] += noise.fm_density(1.0, fm["fm"], OFFSET_HZ)
        for name, label in FM_PROBES.items():
            if name != "fm":
                self.parts[label] = {"fm": noise.fm_density(1.0, fm[name], OFFSET_HZ)}

        self.groups = groups
        self.total = sum(groups.values())

    def report(self):
        return {
            "code": self.code,
            "frequency_hz": self.frequency,
            "amplitude_diff_v": self.amplitude,
            "q_max_c": self.q_max,
            "k_tune_hz_per_v": self.k_tune,
            "k_pair_gate_hz_per_v": self.k_pair_gate,
            "linearity": self.linearity,
            "settle": self.settle,
            "mean_h_from_dc": self.mean_h,
            "rppd_white_over_4kt_r": self.resistor_check,
            "rppd_check_over_4kt_r": self.rppd_ratio,
            "h_rad_per_c": {net: list(values) for net, values in self.h.items()},
            "gamma": {net: list(values * self.q_max) for net, values in self.h.items()},
            "sources_dbc": {name: noise.dbc(value) for name, _, value in self.sources if value > 0},
            "parts_dbc": {name: {part: noise.dbc(value) for part, value in parts.items() if value > 0}
                          for name, parts in self.parts.items()},
            "groups_dbc": {name: noise.dbc(value) for name, value in self.groups.items() if value > 0},
            "notes": sorted(set(self.notes)),
        }


def main(environ):
    setup = Setup(environ)
    estimates = [Estimate(setup, code).run() for code in CODES]

    figures = {f"pn_code{e.code}_dbc": noise.dbc(e.total) for e in estimates}
    _, worst_value = noise.worst(figures)
    lines = ["pnoise: ISF estimate from the schematic netlist (charge kicks in transient and "
             ".noise at 16 bias points; ngspice has no periodic noise analysis)",
             f"pn_1mhz_dbc = {worst_value:.2f}"]
    lines += [f"{name} = {value:.2f}" for name, value in figures.items()]
    for estimate in estimates:
        for name in ("pair", "tail", "tank", "bias"):
            lines.append(f"pn_code{estimate.code}_{name}_dbc = {noise.dbc(estimate.groups[name]):.2f}")
    for estimate in estimates:
        lines.append(f"f_code{estimate.code}_ghz = {estimate.frequency / 1e9:.5f}")
    for estimate in estimates:
        if estimate.linearity is not None:
            lines.append(f"isf_linearity_pct = {estimate.linearity * 100:.2f}")

    with open(os.path.join(setup.folder, "pnoise.json"), "w") as handle:
        json.dump({"corner": setup.corner, "codes": [e.report() for e in estimates]}, handle, indent=1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return lines, usage.ru_utime + usage.ru_stime, estimates
