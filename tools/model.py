#!/usr/bin/env python3
"""Noise and pulse model of the Aarix channel after "Noise Performance Modeling of Silicon Microstrip Detectors and
of Their Readout Amplifiers" (Gasior, Kucewicz, Zalewska, MIXDES 2000), section "Readout Amplifier Model"."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError, Q_ELECTRON  # noqa: E402
from strip import K_BOLTZMANN, TABLE_1  # noqa: E402

EULER = math.e
CHARGE_FC = 4.0
PULSE_START = 1.0055e-6
DETECTOR_PF = 10.0
NOISE_PF = (0.0, 10.0, 20.0)
FIT_PF = (0.0, 20.0)
FOLLOWER_HZ = 650e3
PZ_HZ = 30e3


class ModelError(MeasureError):
    pass


# readout amplifier model: equations (2), (8), (10c) and (11) of the paper

def enc_line(capacitances_pf, encs):
    """(alpha in e, beta in e/pF) of ENC = alpha + beta*Cd through the points, least squares."""
    beta = measure.enc_slope(capacitances_pf, encs)
    alpha = sum(encs) / len(encs) - beta * sum(capacitances_pf) / len(capacitances_pf)
    return alpha, beta


def input_capacitance_pf(alpha, beta, cf_pf):
    """Equation (10c): Cin = alpha/beta - Cf."""
    if beta <= 0:
        raise ModelError(f"the ENC slope {beta:g} e/pF is not positive, so the model has no input capacitance")
    return alpha / beta - cf_pf


def beta_coulomb_per_farad(beta_e_per_pf):
    return beta_e_per_pf * Q_ELECTRON / 1e-12


def series_resistance(beta_e_per_pf, tau, kelvin):
    """Equation (11): R_N = 2 beta^2 tau / (e^2 k T), beta in C/F and e Euler's number."""
    if tau <= 0 or kelvin <= 0:
        raise ModelError("R_N needs a positive peaking time and temperature")
    beta = beta_coulomb_per_farad(beta_e_per_pf)
    return 2 * beta ** 2 * tau / (EULER ** 2 * K_BOLTZMANN * kelvin)


def crrc_enc(tau, series_density=0.0, parallel_density=0.0, capacitance=0.0):
    """Equation (8) in electrons: a CR-RC of equal time constants tau, a white series voltage density (V^2/Hz)
    across the total input capacitance and a white parallel current density (A^2/Hz)."""
    if tau <= 0 or series_density < 0 or parallel_density < 0:
        raise ModelError("the CR-RC ENC needs a positive tau and densities of at least zero")
    square = EULER ** 2 * tau / 8 * parallel_density + EULER ** 2 * capacitance ** 2 / (8 * tau) * series_density
    return math.sqrt(square) / Q_ELECTRON


def leakage_enc(current, tau):
    """Shot noise 2qI of a strip's leakage current, as the paper's equation (1) resistor would make it."""
    return crrc_enc(tau, parallel_density=2 * Q_ELECTRON * current)


def bias_enc(resistance, kelvin, tau):
    """Thermal noise 4kT/R of a strip's bias resistor."""
    if resistance <= 0:
        raise ModelError("the bias resistor must be positive")
    return crrc_enc(tau, parallel_density=4 * K_BOLTZMANN * kelvin / resistance)


# charge gain and peaking time from the block values

def crrc_peak(tau1, tau2):
    """(time, height) of the peak of h(t) = (exp(-t/tau1) - exp(-t/tau2)) / (tau1 - tau2), the impulse response
    of 1/((1 + s tau1)(1 + s tau2)); 1/(e tau) at t = tau when the two are equal."""
    if tau1 <= 0 or tau2 <= 0:
        raise ModelError("both time constants must be positive")
    if abs(tau1 - tau2) <= 1e-9 * max(tau1, tau2):
        tau = (tau1 + tau2) / 2
        return tau, 1 / (EULER * tau)
    time = tau1 * tau2 * math.log(tau1 / tau2) / (tau1 - tau2)
    return time, (math.exp(-time / tau1) - math.exp(-time / tau2)) / (tau1 - tau2)


def pole_response(taus, time):
    """Impulse response at `time` of 1/((1 + s tau_1)...(1 + s tau_n)), by partial fractions; the time constants
    must differ from each other."""
    total = 0.0
    for i, tau in enumerate(taus):
        others = [other for j, other in enumerate(taus) if j != i]
        product = 1.0
        for other in others:
            product *= tau - other
        total += tau ** (len(taus) - 2) * math.exp(-time / tau) / product
    return total


def peak(taus, steps=4000):
    """(time, height) of the peak of the impulse response of the poles, from a grid refined around its largest
    point. Nearly equal time constants are split by 0.1% to keep the partial fractions apart."""
    if not taus or min(taus) <= 0:
        raise ModelError("every time constant must be positive")
    if len(taus) == 2:
        return crrc_peak(*taus)
    spread = []
    for tau in sorted(taus):
        while any(abs(tau - other) < 1e-3 * other for other in spread):
            tau *= 1.001
        spread.append(tau)
    low, high = 0.0, 20 * sum(spread)
    for _ in range(4):
        grid = [low + (high - low) * k / steps for k in range(1, steps + 1)]
        best = max(range(steps), key=lambda k: pole_response(spread, grid[k]))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, steps - 1)]
    time = (low + high) / 2
    return time, pole_response(spread, time)


def single_pole(value, frequency):
    """(A0, pole in Hz) of A(s) = A0/(1 + s/wp) through one complex open-loop gain at `frequency`:
    1/A = 1/A0 + j w/(A0 wp)."""
    inverse = 1 / value
    if inverse.real <= 0 or inverse.imag <= 0:
        raise ModelError(f"the open-loop gain {value:.4g} is not that of an inverting amplifier with one pole")
    dc = 1 / inverse.real
    return dc, inverse.real / inverse.imag * frequency


def loop_factor(open_loop_gain, cf, cd, cin):
    """Share of the ideal charge gain 1/Cf that an amplifier of finite gain k keeps, from the denominator of
    equation (5): Cf / (Cf + (Cf + Cd + Cin)/k)."""
    if open_loop_gain <= 0:
        raise ModelError("the open-loop gain must be positive")
    return cf / (cf + (cf + cd + cin) / open_loop_gain)


def rise_time_constant(dc_gain, pole_hz, cf, total):
    """Closed-loop time constant of a charge amplifier whose open-loop gain has one pole, with `total` the whole
    capacitance at its input (detector, input and Cf)."""
    if dc_gain <= 0 or pole_hz <= 0:
        raise ModelError("the open-loop gain needs a positive gain and pole")
    return total / (dc_gain * 2 * math.pi * pole_hz) / (cf + total / dc_gain)


def shaper_constants(c1, c2, rs, r2, rpz):
    """(tau1, tau2): R2 C2 of the feedback, and C1 with Rs and Rpz in parallel, the pole that the pole-zero
    cancellation leaves at the input network."""
    if min(c1, c2, rs, r2, rpz) <= 0:
        raise ModelError("every block value must be positive")
    return r2 * c2, c1 * rs * rpz / (rs + rpz)


def predicted_pulse(cf, c1, c2, rs, r2, rpz, follower, loop=1.0, rise=0.0):
    """(charge gain in V/C, peaking time in s) of the charge amplifier, the cancelled CR-RC and the follower.
    With Rpz C1 = Rf Cf the chain is Q/Cf * C1 R2 Rpz/(Rs + Rpz) * h(t); `rise` adds the charge amplifier's own
    closed-loop pole and `loop` its finite gain."""
    if cf <= 0 or follower <= 0 or rise < 0:
        raise ModelError("Cf and the follower's gain must be positive")
    taus = list(shaper_constants(c1, c2, rs, r2, rpz)) + ([rise] if rise > 0 else [])
    time, height = peak(taus)
    return loop / cf * c1 * r2 * rpz / (rs + rpz) * height * follower, time


def error_pct(value, reference):
    return measure.error_pct(value, reference)


# netlists

NUMBER = measure.NUMBER
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5u, 10meg); units after the suffix are ignored."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def subcircuit(netlist_text, name):
    """Instance lines of .subckt NAME, continuation lines joined; the subcircuit must be there exactly once."""
    lines, inside, found = [], False, 0
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == name:
            inside, found = True, found + 1
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            lines.append(line.split("$")[0].strip())
    if found != 1:
        raise ModelError(f"the netlist defines .subckt {name} {found} times")
    return lines


def instance(lines, name):
    """(nodes, model, parameters) of the instance NAME among lines of X instances."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name.lower():
            return split_instance(line)
    raise ModelError(f"no instance {name} in the subcircuit")


def split_instance(line):
    words = line.split()
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) < 2:
        raise ModelError(f"cannot read the instance: {line}")
    return positional[:-1], positional[-1], parameters


def find_device(lines, model, nodes, gate=None):
    """The one instance of `model` whose first two nodes are `nodes` in either order, and whose second node
    (the gate of a MOS) is `gate` when given; a MOS's drain and source may be swapped."""
    matches = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        found, kind, parameters = split_instance(line)
        if kind != model:
            continue
        if gate is None:
            ends = found[:2]
        else:
            if len(found) < 4 or found[1] != gate:
                continue
            ends = [found[0], found[2]]
        if sorted(ends) == sorted(nodes):
            matches.append((line.split()[0], found, parameters))
    if len(matches) != 1:
        raise ModelError(f"expected one {model} on {' '.join(nodes)}, found {len(matches)}")
    return matches[0]


def find_stack(lines, model, start, end, gate):
    """The instances of `model` with gate `gate` that chain from node `start` to node `end`, in order, as
    (nodes, parameters) with nodes running from start to end. A single device is a chain of one."""
    devices = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        found, kind, parameters = split_instance(line)
        if kind == model and len(found) >= 4 and found[1] == gate:
            devices.append((found, parameters))
    chain, node, used = [], start, set()
    while node != end:
        steps = [k for k, (found, _) in enumerate(devices) if k not in used and node in (found[0], found[2])]
        if len(steps) != 1:
            raise ModelError(f"expected one {model} on {gate} at node {node} of the chain from {start} to {end}, "
                             f"found {len(steps)}")
        found, parameters = devices[steps[0]]
        used.add(steps[0])
        far = found[2] if found[0] == node else found[0]
        chain.append(([node, found[1], far, *found[3:]], parameters))
        node = far
        if len(chain) > len(devices):
            raise ModelError(f"the chain from {start} to {end} does not end")
    return chain


def stack_lines(prefix, chain, first, last, gate):
    """Instance lines of a chain of devices between nodes first and last, with inner nodes prefix_1, prefix_2 ..."""
    nodes = [first] + [f"{prefix}_{k}" for k in range(1, len(chain))] + [last]
    return [instance_line(f"x{prefix}{k}", [nodes[k], gate, nodes[k + 1], found[3]], "sg13_lv_pmos", parameters)
            for k, (found, parameters) in enumerate(chain)]


def instance_line(name, nodes, model, parameters):
    return " ".join([name] + list(nodes) + [model] + [f"{key}={value}" for key, value in parameters.items()])


# simulation

def kit_stdcell(header_text):
    """The kit's standard-cell netlist, found from the model library that the header names."""
    for line in header_text.splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)/libs\.tech/ngspice/models/", line)
        if match:
            path = Path(match[1]) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
            return path
    raise ModelError("the header names no model library of the kit")


ERROR_LINE = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*singular matrix|.*not available or has zero length)",
                        re.IGNORECASE)


def run_deck(folder, name, text):
    """Writes NAME.sp, runs ngspice in batch on one thread and returns the log; any error line fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{log}: ngspice exited with {result.returncode}")
    bad = [line for line in log.read_text().splitlines() if ERROR_LINE.match(line)]
    if bad:
        raise ModelError(f"{log}: {bad[0].strip()}")
    return log


def read_figures(log, names):
    values = measure.read_values(log, names)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{log}: {name} is {value}")
    return values


class Setup:
    """The corner's header and cells as signoff gives them, and the paths that every deck includes."""

    def __init__(self, folder, header, netlist, kelvin):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.kelvin = kelvin
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        self.netlist_text = self.netlist.read_text()
        self.stdcell = kit_stdcell(self.header.read_text())
        self.channel = ROOT / "blocks" / "channel.spice"
        self.strip = ROOT / "build" / "strip" / "strip_network.spice"
        for path in (self.channel, self.strip):
            if not path.is_file():
                raise ModelError(f"{path}: no such file (make all builds the strip network)")

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
        if missing := [name for name in names if not os.environ.get(name)]:
            raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_TEMP"]) + 273.15)

    def top(self, title, channel=True, strip=False):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if channel:
            lines += [f".include {self.stdcell}", f".include {self.channel}"]
        if strip:
            lines.append(f".include {self.strip}")
        return "\n".join(lines) + "\n"


BENCH_SUPPLIES = """
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* control inputs through kit buffers on the bench supply
vbias_en bias_en_drive 0 {vddd}
xbuffer_bias_en bias_en bias_en_drive bench 0 sg13g2_buf_1
xbuffer_settle settle 0 bench 0 sg13g2_buf_1
xbuffer_inject inject 0 bench 0 sg13g2_buf_1
vcal vcal_drive 0 0
rcal vcal_drive vcal 1k
"""

LEVELS = {
    "level_in": "v(in)",
    "level_csa_out": "v(xchannel.csa_out)",
    "level_vgf": "v(xchannel.vgf)",
    "level_a": "v(xchannel.xshaper.a)",
    "level_b": "v(xchannel.xshaper.b)",
    "level_sh_out": "v(xchannel.sh_out)",
}

AC_NODES = {"csa_out": "v(xchannel.csa_out)", "a": "v(xchannel.xshaper.a)", "b": "v(xchannel.xshaper.b)"}


def channel_deck(setup, noise_pf=NOISE_PF, tran_pf=(0.0, DETECTOR_PF, 20.0), charge=CHARGE_FC):
    """Transistor channel: levels, the follower's gain and the input network at the pulse's frequencies, pulses
    and .noise at each detector capacitance."""
    body = [setup.top("Aarix model: transistor channel"), ".param charge={charge} cdetector={detector}p".format(
        charge=charge, detector=DETECTOR_PF), BENCH_SUPPLIES,
        "cdetector in 0 {cdetector}",
        "icharge 0 in dc 0 ac 1 pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)",
        "xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel",
        "cload out 0 200f", "cload_ref out_ref 0 200f", "", ".control"]
    body.append("op")
    for name, vector in LEVELS.items():
        body += [f"let {name} = {vector}", f"print {name}"]
    body += [f"ac lin 1 {FOLLOWER_HZ:g} {FOLLOWER_HZ:g}",
             "let follower_gain = mag(v(out) / v(xchannel.sh_out))", "print follower_gain",
             f"ac lin 1 {PZ_HZ:g} {PZ_HZ:g}"]
    for name, vector in AC_NODES.items():
        body += [f"let pz_{name}_re = real({vector})", f"let pz_{name}_im = imag({vector})",
                 f"print pz_{name}_re pz_{name}_im"]
    body.append("save v(out)")
    for cd in sorted(set(noise_pf) | set(tran_pf)):
        tag = f"{cd:g}pf"
        body += [f"alterparam cdetector={cd:g}p", "reset"]
        if cd in tran_pf:
            body += ["tran 1n 3u 0 2n",
                     f"meas tran base_{tag} avg v(out) from=0.8u to=1u",
                     f"meas tran top_{tag} max v(out) from=1u to=3u",
                     f"let amp_{tag} = top_{tag} - base_{tag}", f"print amp_{tag}",
                     f"wrdata pulse_{tag}.txt v(out)"]
        if cd in noise_pf:
            body += ["noise v(out) icharge dec 20 100 1g", f"let noise_{tag} = onoise_total", f"print noise_{tag}"]
    body += [".endc", ".end", ""]
    return "\n".join(body)


def open_channel(channel_text):
    """.subckt channel_open: the channel with the charge amplifier's feedback node fb apart from csa_out, both
    brought out, so that a deck can open the loop for ac and keep it closed at DC."""
    match = re.search(r"^\.subckt channel (.*?)$(.*?)^\.ends channel", channel_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError("blocks/channel.spice has no .subckt channel")
    body, count = re.subn(r"^(xamplifier in csa_out) csa_out ", r"\1 fb ", match[2], flags=re.MULTILINE)
    if count != 1:
        raise ModelError("blocks/channel.spice has no xamplifier line with fb on csa_out")
    return f".subckt channel_open {match[1].strip()} csa_out fb{body}.ends channel_open\n"


def open_loop_deck(setup):
    """Charge amplifier with its loop opened for ac: fb held at csa_out's level by a large inductor and at ac
    ground by a large capacitor, 10 pF at the input and the shaper as its load."""
    lines = [setup.top("Aarix model: open-loop gain of the charge amplifier"),
             open_channel(setup.channel.read_text()), BENCH_SUPPLIES,
             f"cdetector in 0 {DETECTOR_PF:g}p",
             "iprobe 0 in dc 0 ac 1",
             "xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 csa_out fb channel_open",
             "lbreak csa_out fb 1e6",
             "cbreak fb 0 1",
             "cload out 0 200f", "cload_ref out_ref 0 200f", "", ".control",
             f"ac lin 1 {FOLLOWER_HZ:g} {FOLLOWER_HZ:g}",
             "let open_gain_re = real(-v(csa_out) / v(in))", "let open_gain_im = imag(-v(csa_out) / v(in))",
             "let input_farad = imag(1 / v(in)) / (2 * pi * real(frequency))",
             "print open_gain_re open_gain_im input_farad", ".endc", ".end", ""]
    return "\n".join(lines)


def blocks_deck(setup, levels):
    """The kit's passives as drawn, at their operating levels, and the feedback devices' currents against the
    voltage across them at the gate level vgf."""
    core = subcircuit(setup.netlist_text, "core")
    shaper = subcircuit(setup.netlist_text, "shaper")
    _, _, cf = find_device(core, "cap_cmim", ["in", "fb"])
    rf = find_stack(core, "sg13_lv_pmos", "in", "fb", "vgf")
    c1 = instance(shaper, "XC1")[2]
    c2 = instance(shaper, "XC2")[2]
    rs = instance(shaper, "XRs")[2]
    r2 = instance(shaper, "XR2")[2]
    rpz = find_stack(shaper, "sg13_lv_pmos", "a", "pz_switch", "vgf")
    vin, vgf, va = levels["level_in"], levels["level_vgf"], levels["level_a"]
    lines = [setup.top("Aarix model: passives and feedback devices", channel=False),
             f"vcf cf_top 0 dc {levels['level_in']:.6g} ac 1",
             instance_line("xcf", ["cf_top", "0"], "cap_cmim", cf),
             f"vc1 c1_top 0 dc {va:.6g} ac 1",
             instance_line("xc1", ["c1_top", "0"], "cap_cmim", c1),
             f"vc2 c2_top 0 dc {levels['level_sh_out']:.6g} ac 1",
             instance_line("xc2", ["c2_top", "0"], "cap_cmim", c2),
             f"vrs_a rs_a 0 {levels['level_csa_out'] + 0.005:.6g}",
             f"vrs_b rs_b 0 {levels['level_csa_out'] - 0.005:.6g}",
             instance_line("xrs", ["rs_a", "rs_b", "0"], "rppd", rs),
             f"vr2_a r2_a 0 {levels['level_b'] + 0.005:.6g}",
             f"vr2_b r2_b 0 {levels['level_b'] - 0.005:.6g}",
             instance_line("xr2", ["r2_a", "r2_b", "0"], "rppd", r2),
             "vdd vdd 0 {vdd}",
             f"vgate gate 0 {vgf:.6g}",
             f"vrf_source rf_source 0 {vin:.6g}",
             f"vrf_drain rf_drain 0 {vin:.6g}",
             *stack_lines("rf", rf, "rf_source", "rf_drain", "gate"),
             f"vpz_source pz_source 0 {va:.6g}",
             f"vpz_drain pz_drain 0 {va:.6g}",
             *stack_lines("pz", rpz, "pz_source", "pz_drain", "gate"),
             "", ".control",
             "ac lin 1 1meg 1meg"]
    for name in ("cf", "c1", "c2"):
        lines += [f"let {name}_farad = abs(imag(i(v{name}))) / (2 * pi * 1e6)", f"print {name}_farad"]
    lines += ["op",
              "let rs_ohm = 0.01 / abs(i(vrs_a))", "print rs_ohm",
              "let r2_ohm = 0.01 / abs(i(vr2_a))", "print r2_ohm",
              # the drain runs from 0.3 V below the source to 0.3 V above it
              f"dc vrf_drain {vin - 0.3:.6g} {vin + 0.3:.6g} 2m",
              "wrdata rf_sweep.txt i(vrf_drain)",
              f"dc vpz_drain {va - 0.3:.6g} {va + 0.3:.6g} 2m",
              "wrdata rpz_sweep.txt i(vpz_drain)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, source_level):
    """(voltage across the device, current out of its drain node) from a wrdata DC sweep of the drain."""
    volts, amps = measure.read_waveform(path)
    return [v - source_level for v in volts], [-a for a in amps]


def small_signal_resistance(across, current):
    """Slope resistance at zero volts, from the nearest sweep points on either side of it."""
    below = [(v, i) for v, i in zip(across, current) if v < 0]
    above = [(v, i) for v, i in zip(across, current) if v > 0]
    if not below or not above:
        raise ModelError("the sweep does not cross zero volts")
    (v0, i0), (v1, i1) = max(below), min(above)
    slope = (i1 - i0) / (v1 - v0)
    if slope <= 0:
        raise ModelError("the feedback device does not conduct like a resistor at zero volts")
    return 1 / slope


def saturation_current(across, current, side=-1):
    """Largest current magnitude on one side of zero: the plateau that the weak-inversion device reaches."""
    values = [abs(i) for v, i in zip(across, current) if v * side > 0]
    if not values:
        raise ModelError("the sweep has no point on that side of zero volts")
    return max(values)


def pz_resistance(values, rs, c1, frequency=PZ_HZ):
    """Rpz from the input network's small-signal voltages: the current through Rs flows into C1 || Rpz."""
    csa_out = complex(values["pz_csa_out_re"], values["pz_csa_out_im"])
    a = complex(values["pz_a_re"], values["pz_a_im"])
    b = complex(values["pz_b_re"], values["pz_b_im"])
    if a == b:
        raise ModelError("no signal across C1 and Rpz")
    admittance = (csa_out - a) / rs / (a - b)
    conductance = admittance.real
    if conductance <= 0:
        raise ModelError("the input network shows no conductance across C1 and Rpz")
    return 1 / conductance


MODEL_AMPLIFIER = """
* Readout amplifier model of the paper: R_N in series with an ideal inverting amplifier of the charge amplifier's
* open-loop gain, Cin and Cf at the input, and a CR-RC of equal time constants with a gain of e between its
* sections. Only R_N makes noise.
.subckt model_amplifier in out
rn in gate {rn:.6g}
cin in 0 {cin:.6g}
eamp amp 0 gate 0 {gain:.6g}
cf in amp {cf:.6g}
rdc in amp 1e12 noisy=0
chigh amp high 1p
rhigh high 0 {rtau:.6g} noisy=0
ebuffer buffered 0 high 0 {euler:.9g}
rlow buffered low {rtau:.6g} noisy=0
clow low 0 1p
eout out 0 low 0 -1
.ends model_amplifier
"""


def model_amplifier(rn, cin, cf, gain, tau):
    if min(rn, cf, gain, tau) <= 0 or cin < 0:
        raise ModelError("the amplifier model needs positive R_N, Cf, gain and tau, and Cin of at least zero")
    return MODEL_AMPLIFIER.format(rn=rn, cin=cin, cf=cf, gain=-gain, rtau=tau / 1e-12, euler=EULER)


def model_strip_deck(setup, parameters, charge=CHARGE_FC):
    """The amplifier model on each strip of the generated network, 4 fC on the central strip."""
    lines = [setup.top("Aarix model: amplifier model on the strip network", channel=False, strip=True),
             model_amplifier(parameters["rn"], parameters["cin"], parameters["cf"], parameters["gain"],
                             parameters["tau"]),
             f".param charge={charge:g}",
             "xstrips s1 s2 s3 s4 s5 s6 s7 s8 s9 q 0 strip_network",
             "icharge 0 q dc 0 ac 1 pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)"]
    lines += [f"xmodel{k} s{k} out{k} model_amplifier" for k in range(1, 10)]
    lines += ["", ".control", "save v(out5) v(out4)", "tran 1n 3u 0 2n",
              "meas tran base_central avg v(out5) from=0.8u to=1u",
              "meas tran top_central max v(out5) from=1u to=3u",
              "meas tran base_neighbour avg v(out4) from=0.8u to=1u",
              "meas tran top_neighbour max v(out4) from=1u to=3u",
              "let amp_central = top_central - base_central",
              "let amp_neighbour = top_neighbour - base_neighbour",
              "print amp_central amp_neighbour",
              "save onoise_spectrum inoise_spectrum onoise_total inoise_total",
              "noise v(out5) icharge dec 20 100 1g",
              "let noise_central = onoise_total", "print noise_central",
              ".endc", ".end", ""]
    return "\n".join(lines)


def transistor_strip_deck(setup):
    """benches/strip.sp with the corner's header and cells, and its includes made absolute."""
    text = (ROOT / "benches" / "strip.sp").read_text()
    lines = text.splitlines()
    out = [lines[0], f".include {setup.header}", f".include {setup.netlist}", f".include {setup.stdcell}"]
    replaced = 0
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (ROOT / "benches" / match[1]).resolve()
            if not path.is_file():
                raise ModelError(f"benches/strip.sp includes {match[1]}, which is missing")
            line = f".include {path}"
            replaced += 1
        out.append(line)
    if replaced != 2:
        raise ModelError(f"benches/strip.sp has {replaced} includes where the model expects the channel and the network")
    return "\n".join(out) + "\n"


def strip_enc(log, charge=CHARGE_FC):
    values = read_figures(log, ["amp_central", "amp_neighbour", "noise_central"])
    return measure.enc_electrons(values["noise_central"], values["amp_central"], charge), values


# the whole bench

def fit(setup, charge=CHARGE_FC):
    """Runs the block simulations and returns every parameter and figure of the model but the strip ENCs."""
    log = run_deck(setup.folder, "channel", channel_deck(setup, charge=charge))
    names = list(LEVELS) + ["follower_gain"] + [f"pz_{n}_{part}" for n in AC_NODES for part in ("re", "im")]
    names += [f"amp_{c:g}pf" for c in (0.0, DETECTOR_PF, 20.0)] + [f"noise_{c:g}pf" for c in NOISE_PF]
    values = read_figures(log, names)
    figures = {}
    encs = {c: measure.enc_electrons(values[f"noise_{c:g}pf"], values[f"amp_{c:g}pf"], charge) for c in NOISE_PF}
    times, volts = measure.read_waveform(setup.folder / f"pulse_{DETECTOR_PF:g}pf.txt")
    amplitude, peaking = measure.pulse(times, volts, PULSE_START)

    blocks_log = run_deck(setup.folder, "blocks", blocks_deck(setup, values))
    passives = read_figures(blocks_log, ["cf_farad", "c1_farad", "c2_farad", "rs_ohm", "r2_ohm"])
    across, current = read_sweep(setup.folder / "rf_sweep.txt", values["level_in"])
    rf = small_signal_resistance(across, current)
    rf_saturation = saturation_current(across, current, side=-1)
    pz_across, pz_current = read_sweep(setup.folder / "rpz_sweep.txt", values["level_a"])

    open_log = run_deck(setup.folder, "open_loop", open_loop_deck(setup))
    opened = read_figures(open_log, ["open_gain_re", "open_gain_im", "input_farad"])
    dc_gain, pole_hz = single_pole(complex(opened["open_gain_re"], opened["open_gain_im"]), FOLLOWER_HZ)

    cf, c1, c2 = passives["cf_farad"], passives["c1_farad"], passives["c2_farad"]
    rs, r2 = passives["rs_ohm"], passives["r2_ohm"]
    rpz = pz_resistance(values, rs, c1)
    input_farad = opened["input_farad"] - DETECTOR_PF * 1e-12 - cf
    if input_farad <= 0:
        raise ModelError(f"{open_log}: the charge amplifier shows no input capacitance of its own")
    alpha, beta = enc_line(list(FIT_PF), [encs[c] for c in FIT_PF])
    cin_pf = input_capacitance_pf(alpha, beta, cf * 1e12)
    rn = series_resistance(beta, peaking, setup.kelvin)
    total = cf + DETECTOR_PF * 1e-12 + input_farad
    loop = loop_factor(dc_gain, cf, DETECTOR_PF * 1e-12, input_farad)
    rise = rise_time_constant(dc_gain, pole_hz, cf, total)
    predicted_gain, predicted_peaking = predicted_pulse(cf, c1, c2, rs, r2, rpz, values["follower_gain"], loop, rise)
    measured_gain = amplitude / (charge * 1e-15)

    figures.update({
        "alpha_e": alpha, "beta_e_per_pf": beta, "cin_pf": cin_pf, "rn_ohm": rn, "open_loop_gain": dc_gain,
        "open_loop_pole_khz": pole_hz * 1e-3, "input_pf": input_farad * 1e12, "rise_ns": rise * 1e9,
        "tau_ns": peaking * 1e9,
        "line_10pf_e": alpha + beta * DETECTOR_PF,
        "leakage_enc_e": leakage_enc(TABLE_1["leakage_a"], peaking),
        "bias_enc_e": bias_enc(TABLE_1["bias_ohm"], setup.kelvin, peaking),
        "cf_ff": cf * 1e15, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "rs_kohm": rs * 1e-3, "r2_kohm": r2 * 1e-3,
        "rpz_mohm": rpz * 1e-6, "rf_mohm": rf * 1e-6, "rf_saturation_na": rf_saturation * 1e9,
        "rpz_saturation_na": saturation_current(pz_across, pz_current, side=-1) * 1e9,
        "follower_gain": values["follower_gain"], "loop_factor": loop,
        "gain_predicted_mv_per_fc": predicted_gain * 1e-12, "gain_mv_per_fc": measured_gain * 1e-12,
        "gain_error_pct": error_pct(predicted_gain, measured_gain),
        "peaking_predicted_ns": predicted_peaking * 1e9, "peaking_ns": peaking * 1e9,
        "peaking_error_pct": error_pct(predicted_peaking, peaking),
    })
    for c in NOISE_PF:
        figures[f"enc_{c:g}pf_e"] = encs[c]
    parameters = {"rn": rn, "cin": cin_pf * 1e-12, "cf": cf, "gain": dc_gain, "pole_hz": pole_hz, "tau": peaking}
    sweeps = {"rf": (across, current), "rpz": (pz_across, pz_current)}
    return figures, parameters, sweeps


ORDER = ["model_error_pct", "enc_strip_model_e", "enc_strip_transistor_e", "alpha_e", "beta_e_per_pf", "cin_pf",
         "rn_ohm", "open_loop_gain", "tau_ns", "leakage_enc_e", "bias_enc_e", "gain_predicted_mv_per_fc",
         "gain_mv_per_fc", "gain_error_pct", "peaking_predicted_ns", "peaking_ns", "peaking_error_pct"]


def bench(setup):
    figures, parameters, _ = fit(setup)
    model_log = run_deck(setup.folder, "model_strip", model_strip_deck(setup, parameters))
    model_enc, model_values = strip_enc(model_log)
    transistor_log = run_deck(setup.folder, "strip", transistor_strip_deck(setup))
    transistor_enc, transistor_values = strip_enc(transistor_log)
    figures["enc_strip_model_e"] = model_enc
    figures["enc_strip_transistor_e"] = transistor_enc
    figures["model_error_pct"] = error_pct(model_enc, transistor_enc)
    figures["neighbour_model_pct"] = model_values["amp_neighbour"] / model_values["amp_central"] * 100
    figures["neighbour_transistor_pct"] = transistor_values["amp_neighbour"] / transistor_values["amp_central"] * 100
    return figures


def print_figures(figures):
    for name in ORDER + sorted(set(figures) - set(ORDER)):
        print(f"{name} = {figures[name]:.6g}")


def main():
    try:
        figures = bench(Setup.from_environment())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
