"""ngspice decks for the block runs and the model runs."""

CODES = tuple(range(8))
TUNE_MID = 0.6
DRIVE_PERIODS = 20
DRIVE_START_S = 8.2e-9
# (code, differential peak in V): two levels for the pair's limiting, one for the bank's end
DRIVE_POINTS = ((0, 0.3), (0, 0.45), (7, 0.3))
BRANCH_HZ = 2.44e9
AC_START_HZ = 1.8e9
AC_STOP_HZ = 3.2e9
AC_POINTS = 141
RAMP_FROM_V = -0.3
RAMP_TO_V = 1.9
RAMP_S = 2.2e-6


def head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


PIN_SOURCES = [
    "vtunesrc vtsrc 0 {vtune}",
    "rtunesrc vtsrc vtune 1k",
    "vb2 b2src 0 {vdd*floor(code/4)}",
    "vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}",
    "vb0 b0src 0 {vdd*(code-2*floor(code/2))}",
    "rb2 b2src b2 1k",
    "rb1 b1src b1 1k",
    "rb0 b0src b0 1k",
]


def pins(root, code_param=True):
    """Bias and pins as the tune bench drives them."""
    return [f".include {root}/benches/bias.spice",
            ".param code=0 vtune=0.6" if code_param else ".param vtune=0.6"] + PIN_SOURCES


def assembly(inductor=True):
    """The core with its tail, and the buffers and detector that load the tank."""
    lines = [
        "vwake wakesrc 0 {vdd}",
        "rwake wakesrc wake 100",
        "vsettle settlesrc 0 0",
        "rsettle settlesrc settle 100",
        "vready readysrc 0 {vdd}",
        "rready readysrc ready 100",
        "vclkd clkdsrc 0 0",
        "rclkd clkdsrc clkd 100",
        "xcore vdd 0 tankp tankn tail vbias vtune b2 b1 b0 settle lirano_core",
        "xtail vdd 0 ibias wake settle tail lirano_tail",
        "xbufp vdd 0 tankp wake ready outp lirano_buf",
        "xbufn vdd 0 tankn wake ready outn lirano_buf",
        "xdet vdd 0 tankp tankn clkd wake trip lirano_det",
        "coutp outp 0 50f",
        "coutn outn 0 50f",
    ]
    if inductor:
        lines.append("xind tankp tankn vdd lirano_ind")
    return lines


KICK = "ikick tankp tankn pwl(0 0 1n 0 1.05n 2m 1.15n 2m 1.2n 0)"

# The frequency is read as the tune bench reads it: 12 periods from 9 ns, after a kick at 1 ns
READ_FREQUENCY = [
    "let vd = v(tankp) - v(tankn)",
    "meas tran tfirst when vd=0 rise=2",
    "meas tran tlast when vd=0 rise=14",
    "let fnow = 12/(tlast - tfirst)",
    "meas tran vppnow pp vd from=$&tfirst to=$&tlast",
]


def frequency_run(code, tune, label):
    """One kicked run at (code, tune), as the tune bench reads it."""
    return [
        f"alterparam code = {code}",
        f"alterparam vtune = {tune}",
        "reset",
        "save v(tankp) v(tankn)",
        "option reltol=1e-3",
        "tran 4p 16.5n 9n 4p",
        *READ_FREQUENCY,
        f"echo {label} f_hz = $&fnow",
        f"echo {label} vpp_v = $&vppnow",
        "destroy all",
    ]


def transistor_deck(header, netlist, root, codes):
    lines = head(f"Lirano model bench: transistor frequency at tune {TUNE_MID} V, codes "
                 f"{codes[0]} to {codes[-1]}", header, netlist)
    lines += pins(root) + assembly() + [KICK, "", ".control", "set num_threads=1",
                                         # as in the tune bench, for the tail filter's 10 us
                                         "optran 1 1 1 100n 200u 0"]
    for code in codes:
        lines += frequency_run(code, TUNE_MID, f"transistor code {code}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal_deck(header, netlist, root):
    lines = head("Lirano model bench: tank admittance at the operating point, codes 0 to 7",
                 header, netlist)
    lines += pins(root) + assembly() + ["iprobe tankn tankp dc 0 ac 1", "", ".control",
                                         "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                         "option numdgt=12", "optran 1 1 1 100n 200u 0"]
    for code in CODES:
        lines += [
            f"alterparam code = {code}",
            f"alterparam vtune = {TUNE_MID}",
            "reset",
            "op",
            "let vgate = v(xcore.vgp)",
            f"echo operating code {code} v_gate = $&vgate",
            f"ac lin {AC_POINTS} {AC_START_HZ:.6g} {AC_STOP_HZ:.6g}",
            "let zr = real(v(tankp) - v(tankn))",
            "let zi = imag(v(tankp) - v(tankn))",
            f"wrdata ac_code{code}.txt zr zi",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch_deck(header, netlist, varactor, couple, resistor):
    """The varactor, its coupling capacitor and gate resistor alone, and the inductor.

    Each of the first three is a device line's model and parameters as the core netlist gives them.
    """
    def params(device):
        return " ".join(f"{key}={value}" for key, value in device[1].items())

    lines = head("Lirano model bench: varactor, coupling capacitor, gate resistor and inductor",
                 header, netlist)
    lines += [
        "",
        "* varactor, gate ramped, channel at mid tune",
        f"vramp rampsrc 0 pwl(0 {RAMP_FROM_V} {RAMP_S:.4g} {RAMP_TO_V})",
        "rramp rampsrc gate 10",
        f"vchannel channel 0 {TUNE_MID}",
        f"xvaractor channel gate channel 0 {varactor[0]} {params(varactor)}",
        "",
        "* coupling capacitor",
        "icouple 0 couple dc 0 ac 1",
        "rcouple couple 0 1g",
        f"xcouple couple 0 {couple[0]} {params(couple)}",
        "",
        "* gate resistor",
        "vresistor resistor 0 1",
        f"xresistor resistor 0 0 {resistor[0]} {params(resistor)}",
        "",
        "* inductor, centre tap grounded",
        "iinductor inductorn inductorp dc 0 ac 1",
        "xinductor inductorp inductorn 0 lirano_ind",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let r_gate = -1/i(vresistor)",
        "echo branch r_gate_ohm = $&r_gate",
        f"ac lin 1 {BRANCH_HZ:.6g} {BRANCH_HZ:.6g}",
        "let yc = 1/v(couple)",
        "let c_couple = imag(yc)/(2*pi*frequency)",
        "echo branch c_couple_f = $&c_couple",
        "let zl = v(inductorp) - v(inductorn)",
        "let l_side = imag(zl)/(4*pi*frequency)",
        "let r_side = real(zl)/2",
        "echo branch l_side_h = $&l_side",
        "echo branch r_side_ohm = $&r_side",
        f"tran 2n {RAMP_S:.4g}",
        "let i_gate = -i(vramp)",
        "wrdata ramp.txt v(gate) i_gate",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def driven_deck(header, netlist, root, frequencies):
    """The tank without its inductor, driven at each code's small-signal resonance (frequencies)."""
    lines = head("Lirano model bench: the tank driven at its resonance without its inductor", header, netlist)
    lines += pins(root) + assembly(inductor=False) + [
        ".param amplitude=0.4 drive=2.4e9",
        "vdrivep drivep 0 dc {vdd} sin({vdd} {amplitude/2} {drive})",
        "rdrivep drivep tankp 1",
        "vdriven driven 0 dc {vdd} sin({vdd} {-amplitude/2} {drive})",
        "rdriven driven tankn 1",
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=12", "optran 1 1 1 100n 200u 0"]
    for index, (code, amplitude) in enumerate(DRIVE_POINTS):
        stop = DRIVE_START_S + DRIVE_PERIODS / frequencies[code] + 0.1e-9
        lines += [
            f"alterparam code = {code}",
            f"alterparam vtune = {TUNE_MID}",
            f"alterparam amplitude = {amplitude}",
            f"alterparam drive = {frequencies[code]:.6e}",
            "reset",
            "save v(tankp) v(tankn) i(vdrivep) i(vdriven)",
            "option reltol=1e-3",
            f"tran 4p {stop:.6e} {DRIVE_START_S - 0.1e-9:.6e} 4p",
            "let ip = -i(vdrivep)",
            "let in = -i(vdriven)",
            f"wrdata driven{index}.txt v(tankp) v(tankn) ip in",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_line(parameters):
    return ".model tank lirano " + " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def model_deck(osdi, parameters, vdd, temp, points):
    """The model alone, kicked as the transistors are, at each (code, tune) point."""
    lines = [
        "* Lirano model bench: the Verilog-A model",
        f".param vdd={vdd} code=0 vtune={TUNE_MID}",
        f".temp {temp}",
        ".option method=trap",
        model_line(parameters),
        *PIN_SOURCES,
        KICK,
        "ntank tankp tankn vtune b2 b1 b0 tank",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
    ]
    for code, tune in points:
        lines += frequency_run(code, tune, f"model code {code} tune {tune}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
