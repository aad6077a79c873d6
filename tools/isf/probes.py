"""Device, resistor, tank and bias noise, each read by a .noise run of a small probe circuit."""

from . import IsfError, harness, spice
from .runs import PHASES, VBIAS, VTUNE

OFFSET_HZ = 1e6
DEVICE_SWEEP = "dec 1 1e6 1e9"
FM_PROBES = {"fm": "all bias nets", "fm_tune": "VTUNE pin", "fm_varactor": "varactor gates",
             "fm_var": "VTUNE pin and varactor gates", "fm_pair": "pair gates"}


def device_probes(setup, oscillation):
    """Each MOS at each phase of the cycle, its drain current noise read through a unit CCVS."""
    probes = []
    for i, device in enumerate(setup.devices):
        for phase in range(PHASES):
            name = f"d{i}p{phase}"
            nodes = [f"{name}_{pin}" for pin in "dgsb"]
            levels = [oscillation.voltage(net, phase) for net in device.nets]
            circuit = [
                f"v{name}d {nodes[0]} 0 {levels[0]:.6f}",
                f"v{name}g {nodes[1]} 0 {levels[1]:.6f} ac 1",
                f"v{name}s {nodes[2]} 0 {levels[2]:.6f}",
                f"v{name}b {nodes[3]} 0 {levels[3]:.6f}",
                harness.device_line(name, nodes, device.model, device.params),
                f"h{name} {name}_out 0 v{name}d 1",
            ]
            probes.append((name, circuit, f"{name}_out", f"v{name}g", DEVICE_SWEEP))
    return probes


def resistor_probes(setup, oscillation):
    probes = []
    for i, device in enumerate(setup.resistors):
        name = f"r{i}"
        nodes = [f"{name}_{index}" for index in range(len(device.nets))]
        circuit = [f"v{name}a {nodes[0]} 0 {oscillation.voltage(device.nets[0], 0):.6f} ac 1"]
        circuit += [f"v{name}{index} {node} 0 {oscillation.voltage(net, 0):.6f}"
                    for index, (node, net) in enumerate(zip(nodes[1:], device.nets[1:]), 1)]
        circuit += [harness.device_line(name, nodes, device.model, device.params),
                    f"h{name} {name}_out 0 v{name}a 1"]
        probes.append((name, circuit, f"{name}_out", f"v{name}a", DEVICE_SWEEP))

    # The bias part relies on the kit's rppd making noise in .noise, so one is read alone.
    checked = [device for device in setup.core if device.model == "rppd"][:1]
    if not checked:
        raise IsfError("lirano_core has no rppd to check the resistor noise with")
    nodes = ["rcheck_a", "rcheck_b", "0"]
    probes.append(("rcheck", [f"vrchecka rcheck_a 0 {VBIAS} ac 1", f"vrcheckb rcheck_b 0 {VBIAS}",
                              harness.device_line("rcheck", nodes, "rppd", checked[0].params),
                              "hrcheck rcheck_out 0 vrchecka 1"],
                   "rcheck_out", "vrchecka", DEVICE_SWEEP))
    return probes


def tank_probes(oscillation):
    sweep = f"dec 1 {oscillation.frequency:.6e} {10 * oscillation.frequency:.6e}"
    circuit = ["vindc ind_c 0 {vdd}", "vindp ind_p 0 {vdd} ac 1", "vindn ind_n 0 {vdd} ac 1",
               "xindalone ind_p ind_n ind_c lirano_ind",
               "hindp ind_pout 0 vindp 1", "hindn ind_nout 0 vindn 1"]
    return [("tankp", circuit, "ind_pout", "vindp", sweep), ("tankn", [], "ind_nout", "vindn", sweep)]


def bias_probes(setup, oscillation):
    """Frequency modulation by the bias network's noise, through the measured sensitivities."""
    common_varactor = "(v(xcore.vgp)+v(xcore.vgn))/2"
    common_pair = "(v(xcore.gp)+v(xcore.gn))/2"
    varactor = f"{oscillation.k_tune:.6e}*v(vtune)+{oscillation.k_varactor_gate:.6e}*{common_varactor}"
    pair = f"{oscillation.k_pair_gate:.6e}*{common_pair}"
    circuit = harness.cells_and_bias(oscillation.code, VTUNE, VBIAS, settle_pwl=False, vbias_ac=True)
    circuit += [f"bfm fm 0 v={varactor}+{pair}", f"bfm_var fm_var 0 v={varactor}",
                f"bfm_pair fm_pair 0 v={pair}", f"bfm_tune fm_tune 0 v={oscillation.k_tune:.6e}*v(vtune)",
                f"bfm_varactor fm_varactor 0 v={oscillation.k_varactor_gate:.6e}*{common_varactor}"]
    sweep = f"dec 1 {OFFSET_HZ:.6e} {10 * OFFSET_HZ:.6e}"
    probes = [(name, circuit if index == 0 else [], name, "vvbias", sweep)
              for index, name in enumerate(FM_PROBES)]
    probes += [(f"gate{index}", [], net, "vvbias", sweep) for index, net in enumerate(setup.gate_nets)]
    return probes


def read_all(setup, oscillation):
    probes = (device_probes(setup, oscillation) + resistor_probes(setup, oscillation)
              + tank_probes(oscillation) + bias_probes(setup, oscillation))
    tag = f"code{oscillation.code}"
    deck = harness.noise_deck(f"lirano pnoise {tag} noise", setup.header, setup.netlist, probes)
    text = spice.run(deck, f"{tag}_noise", setup.folder)
    return spice.read_noise(text, [probe[0] for probe in probes])
