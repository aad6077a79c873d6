"""Phase noise at the offset: each source's density weighted by its ISF, summed by group."""

import math

import numpy as np

from . import IsfError, noise
from .probes import FM_PROBES, OFFSET_HZ
from .runs import PHASES
from .setup import RAILS, group


class Estimate:
    def __init__(self, setup, oscillation, isf, results):
        self.code = oscillation.code
        self.oscillation = oscillation
        self.isf = isf
        self.notes = []
        self.groups = {"pair": 0.0, "tail": 0.0, "tank": 0.0, "bias": 0.0, "core": 0.0}
        self.sources = []
        self.parts = {}
        self.resistor_check = {}

        self.add_devices(setup, results)
        self.check_rppd(setup, results)
        self.add_resistors(setup, results)
        self.add_tank(results)
        self.add_bias(results)
        self.total = sum(self.groups.values())

    def h_of(self, net):
        if net in self.isf.h:
            return self.isf.h[net]
        if net not in RAILS:
            self.notes.append(f"net {net} not kicked, its ISF taken as zero")
        return np.zeros(PHASES)

    def add(self, name, kind, value):
        self.groups[kind] += value
        self.sources.append((name, kind, value))

    def add_devices(self, setup, results):
        gate_density = {net: results[f"gate{index}"][0, 1] ** 2
                        for index, net in enumerate(setup.gate_nets)}
        for i, device in enumerate(setup.devices):
            white, flicker, gm = [], [], []
            for phase in range(PHASES):
                rows = results[f"d{i}p{phase}"]
                w, f = noise.fit_white_flicker(rows[:, 0], rows[:, 1] ** 2)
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
            self.add(device.name, group(device), sum(parts.values()))
            self.parts[device.name] = parts

    def check_rppd(self, setup, results):
        rows = results["rcheck"]
        white, _ = noise.fit_white_flicker(rows[:, 0], rows[:, 1] ** 2)
        self.rppd_ratio = white / (4 * noise.BOLTZMANN * setup.temp_k * rows[0, 1] / rows[0, 2])
        if not 0.5 < self.rppd_ratio < 2:
            raise IsfError(f"rppd reads {self.rppd_ratio:.2f} times 4kT/R in .noise; "
                           "the bias-network noise would be wrong")

    def add_resistors(self, setup, results):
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
            self.add(device.name, "bias", noise.source_density(h, w, f / OFFSET_HZ, OFFSET_HZ))

    def add_tank(self, results):
        for net in ("tankp", "tankn"):
            density = results[net][0, 1] ** 2
            self.add(f"xind.{net}", "tank", noise.source_density(self.isf.h[net], density, 0.0, OFFSET_HZ))

    def add_bias(self, results):
        fm = {name: results[name][0, 1] ** 2 for name in FM_PROBES}
        self.groups["bias"] += noise.fm_density(1.0, fm["fm"], OFFSET_HZ)
        for name, label in FM_PROBES.items():
            if name != "fm":
                self.parts[label] = {"fm": noise.fm_density(1.0, fm[name], OFFSET_HZ)}

    def report(self):
        oscillation = self.oscillation
        return {
            "code": self.code,
            "frequency_hz": oscillation.frequency,
            "amplitude_diff_v": oscillation.amplitude,
            "q_max_c": oscillation.q_max,
            "k_tune_hz_per_v": oscillation.k_tune,
            "k_pair_gate_hz_per_v": oscillation.k_pair_gate,
            "linearity": self.isf.linearity,
            "settle": self.isf.settle,
            "mean_h_from_dc": oscillation.mean_h,
            "rppd_white_over_4kt_r": self.resistor_check,
            "rppd_check_over_4kt_r": self.rppd_ratio,
            "h_rad_per_c": {net: list(values) for net, values in self.isf.h.items()},
            "gamma": {net: list(values * oscillation.q_max) for net, values in self.isf.h.items()},
            "sources_dbc": {name: noise.dbc(value) for name, _, value in self.sources if value > 0},
            "parts_dbc": {name: {part: noise.dbc(value) for part, value in parts.items() if value > 0}
                          for name, parts in self.parts.items()},
            "groups_dbc": {name: noise.dbc(value) for name, value in self.groups.items() if value > 0},
            "notes": sorted(set(self.notes)),
        }
