"""Testbench decks around lirano_core, lirano_ind and lirano_tail."""

CORE_PORTS = ["vdd", "0", "tankp", "tankn", "tail", "vbias", "vtune", "b2", "b1", "b0", "settle"]
IND_PORTS = ["tankp", "tankn", "vdd"]
TAIL_PORTS = ["vdd", "0", "ibias", "wake", "settle", "tail"]

# A start kick of 0.3 pC, single-ended on tankp, starts the tank at about 80% of its settled swing,
# so that the envelope and the frequency settle within 10 ns of it (the settling itself, not a
# start-up from noise, is what the runs share; dev run at tt, code 0, 2026-12-25: 385.2 mV at 20-30 and
# 385.1 mV at 30-40 ns, where a 40 uV seed at 20 ns settled only after 45 ns; see runs.SETTLE_S).
SETTLE_LOW_NS = 15.0
SEED_AT_NS = 5.0
SEED_CHARGE = 0.3e-12
KICK_WIDTH_PS = 10.0
SEED_WIDTH_PS = 100.0


def head(title, header, netlist):
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
    ]


def cells_and_bias(code, vtune, vbias, settle_pwl=True, vbias_ac=False):
    bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
    lines = [
        "xcore vdd 0 tankp tankn tail vbias vtune b2 b1 b0 settle lirano_core",
        "xind tankp tankn vdd lirano_ind",
        "xtail vdd 0 ibias wake settle tail lirano_tail",
        "",
        "* loads on the tank: output buffers, running, and the detector between decisions",
        "xbufp vdd 0 tankp wake ready outp lirano_buf",
        "xbufn vdd 0 tankn wake ready outn lirano_buf",
        "xdet vdd 0 tankp tankn clkd wake trip lirano_det",
        "coutp outp 0 50f",
        "coutn outn 0 50f",
        "vready ready_drive 0 {vdd}",
        "rready ready_drive ready 1k",
        "rclkd clkd 0 1k",
        "",
        "* supply and pins",
        "vsupply vdd 0 {vdd}",
        "vwake wake_drive 0 {vdd}",
        "rwake wake_drive wake 1k",
    ]
    if settle_pwl:
        fall = SETTLE_LOW_NS
        lines.append(f"vsettle settle_drive 0 pwl(0 {{vdd}} {fall}n {{vdd}} {fall + 0.1}n 0)")
    else:
        lines.append("vsettle settle_drive 0 0")
    lines += [
        "rsettle settle_drive settle 1k",
        f"vvbias vbias_drive 0 {vbias}" + (" ac 1" if vbias_ac else ""),
        "rvbias vbias_drive vbias 10k",
        f"vvtune vtune_drive 0 {vtune}",
        "rvtune vtune_drive vtune 1k",
    ]
    for name, bit in zip(("b2", "b1", "b0"), bits):
        level = "{vdd}" if bit else "0"
        lines += [f"v{name} {name}_drive 0 {level}", f"r{name} {name}_drive {name} 1k"]
    lines += [
        "",
        "* bias mirror feeding IBIAS",
        "iref mirror 0 100u",
        "xmref mirror mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u",
        "xmout ibias mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u",
    ]
    return lines


def pwl_pulses(pulses, width_ps=KICK_WIDTH_PS):
    """Triangular current pulses given as (centre time, charge)."""
    half = width_ps * 1e-12 / 2
    points = [(0.0, 0.0)]
    for centre, charge in sorted(pulses):
        peak = charge / half
        points += [(centre - half, 0.0), (centre, peak), (centre + half, 0.0)]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def transient_deck(title, header, netlist, code, vtune, vbias, tstop, tmax,
                   kicks, saves, output, seed=True):
    """Oscillator transient with optional charge kicks.

    kicks maps a net to a list of (time, charge) or to a static current;
    a net with an empty list still gets its source so that every run
    shares the same breakpoints.
    """
    lines = head(title, header, netlist) + [""] + cells_and_bias(code, vtune, vbias)
    if seed:
        start = SEED_AT_NS * 1e-9
        lines += ["", "* start-up seed", f"iseed 0 tankp pwl({pwl_pulses([(start, SEED_CHARGE)], SEED_WIDTH_PS)})"]
    if kicks:
        lines += ["", "* charge kicks"]
        for index, (net, pulses) in enumerate(sorted(kicks.items())):
            if isinstance(pulses, float):
                lines.append(f"ikick{index} 0 {net} dc {pulses:.6e}")
            elif pulses:
                lines.append(f"ikick{index} 0 {net} pwl({pwl_pulses(pulses)})")
            else:
                lines.append(f"ikick{index} 0 {net} 0")
    vectors = " ".join(f"v({net})" for net in saves)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {vectors}",
        # The buffers' edges set the step through the truncation error. At 1e-3 the run takes about 0.9
        # times as long as at 1e-4, the total moved by 0.01 dB and the linearity check read 2.2% against
        # 0.8% (dev runs at tt, 2026-12-25).
        "option reltol=1e-3",
        f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
        f"wrdata {output} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_line(name, nets, model, params):
    values = " ".join(f"{key}={value}" for key, value in params.items())
    return f"x{name} {' '.join(nets)} {model} {values}".rstrip()


def noise_deck(title, header, netlist, probes):
    """Small circuits, each read by one .noise analysis of a probe output.

    probes is a list of (tag, circuit lines, output node, input source,
    sweep), with the sweep as ngspice takes it (e.g. "dec 1 1e6 1e9").
    """
    lines = head(title, header, netlist)
    for tag, circuit, _, _, _ in probes:
        lines += ["", f"* {tag}"] + circuit
    lines += ["", ".control", "set num_threads=1", "option sparse"]
    for index, (tag, _, output, source, sweep) in enumerate(probes):
        lines += [
            f"noise v({output}) {source} {sweep}",
            f"setplot noise{2 * index + 1}",
            f"echo @@ {tag}",
            "print frequency onoise_spectrum inoise_spectrum",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
