import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pump import bench, deck, model, ngspice, trim

FREF = model.FREF
PERIOD = 1 / FREF
FIRST_EDGE = 10e-9
PULSE = 3

RANGE_CODES = (1, 2, 3, 5, 6, 7, 4)
TRIM_FIT_CODES = (1, 7, 4)
SWEEP = (0.6, 2.4, 0.05)
PATH_POINTS = (0.6, 1.5, 2.4)
# whole-path points the fits never took: between the sweep's points, at the ends of the trim, and at
# range codes 1 and 7 above mid-range. at the slow corner every operating point near VCTRL = 1.0 V
# failed after a change of range code, as the sweep's did near 0.89 V, so those codes stay above it
BETWEEN_POINTS = (0.625, 1.525, 2.375)
RANGE_POINTS = (1.525, 1.775, 1.975)
ALL_POINTS = tuple(sorted(PATH_POINTS + BETWEEN_POINTS))
# one pin group changes from one point to the next, and VCTRL moves little, as in the range bench: the
# operating point of a far jump failed at the slow corner and fell back to a transient one
PATH_SET = tuple(
    [("up", 4, trim.MIDDLE, vctrl) for vctrl in ALL_POINTS]
    + [("up", 4, trim.HIGHEST, vctrl) for vctrl in ALL_POINTS[::-1]]
    + [("up", 4, trim.LOWEST, vctrl) for vctrl in ALL_POINTS]
    + [("up", 1, trim.MIDDLE, vctrl) for vctrl in RANGE_POINTS[::-1]]
    + [("up", 7, trim.MIDDLE, vctrl) for vctrl in RANGE_POINTS]
    + [("dn", 7, trim.MIDDLE, vctrl) for vctrl in RANGE_POINTS[::-1]]
    + [("dn", 4, trim.MIDDLE, vctrl) for vctrl in ALL_POINTS]
    + [("dn", 1, trim.MIDDLE, vctrl) for vctrl in RANGE_POINTS[::-1]])
OTA_POINTS = (0.6, 1.5, 2.4)
OTA_TEST = 5e-6
LINEARITY_OFFSETS = (50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9)

# the up shifter outputs of cp_pfd each drive 40 fF in its fixture, the dn outputs 39 fF, and a 10 to 90 %
# edge of an RC is ln 9 time constants
LINE_LOAD = 40e-15
STEP_RAMP = 20e-12
HOLD = 50e-12
BIAS_PROBE = 10e6

NOISE_FIRST = 25e3
NOISE_LAST = 400e3
NOISE_AT = 100e3
NOISE_TOLERANCE = 0.01

# the short whole-path transient at zero phase error, against which the model's net charge is held
TRANSIENT_SKIP = 10
TRANSIENT_CYCLES = 20

# passes of the bias and core fixtures against each other, and the change in master current that ends them
PASSES = 8
SETTLED = 1e-6

SESSION_TIMEOUT = 300
RUN_TIMEOUT = 600

# noise parts named by the nets that their devices touch, first match wins
NOISE_PARTS = (
    ("up_source", {"ps", "pt0", "pt1", "pt2", "pt3", "su", "cgp"}),
    ("dn_source", {"ns", "sd", "cgn"}),
    ("up_line", {"imp", "pmc", "gpo", "a0", "a1", "a2"}),
    ("dn_line", {"imn", "nmc", "gno", "b0", "b1", "b2", "pdg", "pdc", "poc"}),
)
NOISE_INSTANCES = {"xbias": "cp_bias", "xcore": "cp_core", "xfilter": "cp_gatefilter"}

VECTOR_LINE = re.compile(r'^\s*"?\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*"?\s*$')


class BenchError(RuntimeError):
    pass


def say(line):
    print(line, flush=True)


def point_name(vctrl):
    return f"{vctrl:.1f}".replace(".", "v")


# reading ngspice output

def vector(text, name):
    """Values of 'name = a b c', as ngspice echoes a vector, quoted or not."""
    for line in text.splitlines():
        match = VECTOR_LINE.match(line)
        if match and match[1].lower() == name.lower():
            values = match[2].split()
            if not values:
                raise BenchError(f"ngspice printed {name} with no value")
            try:
                numbers = np.array([float(value) for value in values])
            except ValueError:
                raise BenchError(f"ngspice printed {name} with a value that is no number: {line.strip()!r}") from None
            if not np.all(np.isfinite(numbers)):
                raise BenchError(f"ngspice printed {name} with a value that is not finite")
            return numbers
    raise BenchError(f"ngspice printed no {name}")


def evaluate(session, **expressions):
    figures = {}
    for name, expression in expressions.items():
        session.command(f"let {name} = {expression}")
        values = vector(session.command(f'echo "{name} = $&{name}"'), name)
        if values.size != 1:
            raise BenchError(f"{name} has {values.size} values where one was expected")
        figures[name] = float(values[0])
    return figures


def sweep(session, **expressions):
    result = {}
    for name, expression in expressions.items():
        session.command(f"let {name} = {expression}")
        result[name] = vector(session.command(f'echo "{name} = $&{name}"'), name)
    sizes = {values.size for values in result.values()}
    if len(sizes) != 1:
        raise BenchError(f"swept vectors of unequal length: {sorted(sizes)}")
    return result


def read_raw(path):
    """Names and values of an ascii ngspice raw file holding one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None

    def header(key):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
        if len(found) != 1:
            raise BenchError(f"{path} has {len(found)} '{key}' lines")
        return found[0]

    if "complex" in header("Flags"):
        raise BenchError(f"{path} holds a complex plot")
    try:
        count = int(header("No. Variables"))
        points = int(header("No. Points"))
        start = lines.index("Variables:") + 1
        values_start = lines.index("Values:") + 1
    except ValueError:
        raise BenchError(f"{path} is no ascii raw file") from None

    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    if len(names) != count:
        raise BenchError(f"{path} lists {len(names)} of its {count} variables")

    numbers = []
    for line in lines[values_start:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise BenchError(f"{path} has a value that is no number: {line.strip()!r}") from None
    if len(numbers) != count * points or points == 0:
        raise BenchError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return names, table


# netlist devices, for naming the noise parts

def subcircuit_devices(netlist_text, names):
    """Nets of each device line in the named subcircuits, in lower case: {subckt: {device: set of nets}}."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    wanted = {name.lower() for name in names}
    devices = {}
    current = None
    for line in joined.splitlines():
        line = re.split(r"\s\$\s|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower() if len(fields) > 1 and fields[1].lower() in wanted else None
            if current:
                devices[current] = {}
            continue
        if keyword == ".ends":
            current = None
            continue
        if current and keyword[0] in "xrm":
            positional = [field.lower() for field in fields[1:] if "=" not in field]
            devices[current][keyword] = set(positional[:-1])
    missing = wanted - set(devices)
    if missing:
        raise BenchError(f"the netlist has no subcircuit {', '.join(sorted(missing))}")
    return devices


def noise_part(nets, instance):
    for part, marks in NOISE_PARTS:
        if nets & marks:
            return part
    return "bias" if instance == "xbias" else "other"


def device_totals(names):
    """Noise vectors that are a device's total rather than one of its sources (NAME_flicker and so on)."""
    candidates = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = []
    for name in sorted(candidates):
        cuts = [index for index, character in enumerate(name) if character == "_" and index > len("onoise")]
        if not any(name[:index] in candidates for index in cuts):
            totals.append(name)
    return totals


def noise_parts(names, table, devices):
    """Noise power density of each part at every frequency, checked against the total."""
    columns = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in columns:
            raise BenchError(f"the noise output has no {needed}")

    parts = {}
    for name in device_totals(names):
        path = name[len("onoise_"):].split(".")
        part = "other"
        if len(path) >= 3 and path[1] in NOISE_INSTANCES:
            nets = devices[NOISE_INSTANCES[path[1]]].get(path[2])
            if nets is None:
                raise BenchError(f"noise source {name} names no device of {NOISE_INSTANCES[path[1]]}")
            part = noise_part(nets, path[1])
        parts[part] = parts.get(part, 0.0) + table[:, columns[name]] ** 2

    total = table[:, columns["onoise_spectrum"]] ** 2
    summed = sum(parts.values())
    if not np.all(total > 0) or not np.allclose(summed, total, rtol=NOISE_TOLERANCE, atol=0):
        raise BenchError("the noise parts do not add up to the total output noise")
    return table[:, columns["frequency"]], parts, total


# block fixtures

@dataclass
class Blocks:
    masters_up: dict
    masters_dn: dict
    ota_bias: float
    vbpc: float
    vbnc: float
    vctrl_up: np.ndarray
    ratio_up: np.ndarray
    vctrl_dn: np.ndarray
    ratio_dn: np.ndarray
    ota: dict
    c_up: float
    c_dn: float
    c_vx: float
    corners: dict
    impedance: float
    cascode_lines: dict


def set_range(session, code):
    for bit in range(3):
        session.command(f"alter ebias_rng{bit} gain={code >> bit & 1}")


def set_lines(session, **gains):
    for line, gain in gains.items():
        session.command(f"alter ecore_{line} gain={gain}")


def bias_levels(session, code):
    """Master currents at one range code, with IMP and IMN held where the core's master diodes sit."""
    set_range(session, code)
    previous = None
    for _ in range(PASSES):
        session.command("op")
        levels = evaluate(session, master_up="-i(vbias_imp)", master_dn="i(vbias_imn)", ota_bias="-i(vbias_vbo)",
                          vbpc="v(bias_vbpc)", vbnc="v(bias_vbnc)", imp="v(core_imp)", imn="v(core_imn)")
        if levels["master_up"] <= 0 or levels["master_dn"] <= 0:
            raise BenchError(f"cp_bias at range {code} gives master currents {levels['master_up']:.4g} "
                             f"and {levels['master_dn']:.4g} A")
        currents = np.array([levels["master_up"], levels["master_dn"]])
        if previous is not None and np.max(np.abs(currents / previous - 1)) < SETTLED:
            return levels
        previous = currents
        session.command(f"alter icore_up dc={levels['master_up']:.9e}")
        session.command(f"alter icore_dn dc={levels['master_dn']:.9e}")
        session.command(f"alter vcore_vbpc dc={levels['vbpc']:.9e}")
        session.command(f"alter vcore_vbnc dc={levels['vbnc']:.9e}")
        session.command(f"alter vbias_imp dc={levels['imp']:.9e}")
        session.command(f"alter vbias_imn dc={levels['imn']:.9e}")
    raise BenchError(f"the bias and core fixtures at range {code} did not settle in {PASSES} passes")


def ratio_sweep(session, master, sign):
    start, stop, step = SWEEP
    session.command(f"dc vcore_force {start} {stop} {step}")
    swept = sweep(session, swept_vctrl="v(core_out)", swept_current=f"{sign} * i(vcore_force)")
    if np.any(swept["swept_current"] <= 0):
        raise BenchError("a single-source sweep of cp_core gives current of the wrong sign")
    return swept["swept_vctrl"], swept["swept_current"] / master


def ac_figure(session, source, frequency, name, expression):
    session.command(f"alter {source} ac=1")
    session.command(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
    value = evaluate(session, **{name: expression})[name]
    session.command(f"alter {source} ac=0")
    return value


def fit_pump(session, codes):
    """Master currents at each range code and the output-to-master ratio swept at the last one."""
    masters_up, masters_dn = {}, {}
    for code in codes:
        levels = bias_levels(session, code)
        masters_up[code] = levels["master_up"]
        masters_dn[code] = levels["master_dn"]
    # the core fixture now runs on the bias's own levels at the last code
    set_lines(session, dn=0, dnb=1, dnoff=1, dnoffb=0)
    vctrl_up, ratio_up = ratio_sweep(session, masters_up[codes[-1]], 1)
    set_lines(session, up=0, upb=1, upoff=1, upoffb=0, dn=1, dnb=0, dnoff=0, dnoffb=1)
    vctrl_dn, ratio_dn = ratio_sweep(session, masters_dn[codes[-1]], -1)
    set_lines(session, up=1, upb=0, upoff=0, upoffb=1)
    return masters_up, masters_dn, vctrl_up, ratio_up, vctrl_dn, ratio_dn, levels


def pump_from(masters_up, masters_dn, vctrl_up, ratio_up, vctrl_dn, ratio_dn):
    return model.Pump(
        model.MasterFit.fit(sorted(masters_up), [masters_up[c] for c in sorted(masters_up)]),
        model.MasterFit.fit(sorted(masters_dn), [masters_dn[c] for c in sorted(masters_dn)]),
        model.RatioCurve.fit(vctrl_up, ratio_up),
        model.RatioCurve.fit(vctrl_dn, ratio_dn))


def fit_trim_pump(folder):
    """The pump fitted at the trim condition (27 C, 3.3 V), where the tester picks the code, with the
    corner's process and mismatch draw."""
    path = bench.write_deck(folder, "model_trim", deck.compose(
        deck.at_trim_condition(deck.signoff_header()), deck.signoff_netlist(), deck.top_file(),
        bench.body("model_blocks"), title="* cplf model block fixtures at 27 C, 3.3 V"))
    with ngspice.Session(path, folder, SESSION_TIMEOUT) as session:
        fitted = fit_pump(session, TRIM_FIT_CODES)
    return pump_from(*fitted[:6])


def fit_blocks(folder):
    path = bench.write_deck(folder, "model_blocks", deck.compose(
        deck.signoff_header(), deck.signoff_netlist(), deck.top_file(), bench.body("model_blocks"),
        title="* cplf model block fixtures"))
    with ngspice.Session(path, folder, SESSION_TIMEOUT) as session:
        masters_up, masters_dn, vctrl_up, ratio_up, vctrl_dn, ratio_dn, levels = fit_pump(session, RANGE_CODES)

        session.command("alter vcore_force dc=1.5")
        c_up = ac_figure(session, "icore_su", 100e9, "c_up", "imag(1 / v(xcore.su)) / (2 * pi * 100e9)")
        c_dn = ac_figure(session, "icore_sd", 100e9, "c_dn", "imag(1 / v(xcore.sd)) / (2 * pi * 100e9)")
        c_vx = ac_figure(session, "icore_vx", 1e6, "c_vx", "imag(1 / v(core_vx)) / (2 * pi * 1e6)")
        corners = {}
        for part, source, node, gate in (("up_line", "icore_up", "core_imp", "core_gpo"),
                                         ("dn_line", "icore_dn", "core_imn", "core_gno")):
            gain = ac_figure(session, source, NOISE_AT, "line_gain", f"mag(v({gate}) / v({node}))")
            if not 0 < gain < 1:
                raise BenchError(f"the {part.replace('_', ' ')} filter passes {gain:.4g} at 100 kHz")
            corners[part] = NOISE_AT / math.sqrt(1 / gain ** 2 - 1)
        impedance = ac_figure(session, "ilf_test", FREF, "impedance", "mag(v(lf_vctrl))")
        cascode_lines = {}
        for line in ("vbpc", "vbnc"):
            admittance = {part: ac_figure(session, f"ibias_{line}", BIAS_PROBE, part, f"{part}(1 / v(bias_{line}))")
                          for part in ("real", "imag")}
            if not (admittance["real"] > 0 and admittance["imag"] > 0):
                raise BenchError(f"cp_bias gives {line.upper()} an admittance of {admittance['real']:.4g} "
                                 f"+ j{admittance['imag']:.4g} S")
            cascode_lines[line] = (1 / admittance["real"], admittance["imag"] / (2 * math.pi * BIAS_PROBE))

        session.command(f"alter iota_bias dc={levels['ota_bias']:.9e}")
        ota = {}
        for vctrl in OTA_POINTS:
            session.command(f"alter vota_force dc={vctrl}")
            readings = {}
            for label, current in (("rest", 0.0), ("push", OTA_TEST), ("pull", -OTA_TEST)):
                session.command(f"alter iota_load dc={current:.6e}")
                session.command("op")
                readings[label] = evaluate(session, ota_step="v(ota_vx) - v(ota_inp)")["ota_step"]
            session.command("alter iota_load dc=0")
            gm = 2 * OTA_TEST / (readings["push"] - readings["pull"])
            if not gm > 0:
                raise BenchError(f"cp_ota at {vctrl} V gives a transconductance of {gm:.4g} S")
            ota[vctrl] = (readings["rest"], gm)

    for name, value in (("c_up", c_up), ("c_dn", c_dn), ("c_vx", c_vx)):
        if not value > 0:
            raise BenchError(f"{name} reads {value:.4g} F")
    return Blocks(masters_up, masters_dn, levels["ota_bias"], levels["vbpc"], levels["vbnc"],
                  vctrl_up, ratio_up, vctrl_dn, ratio_dn, ota, c_up, c_dn, c_vx, corners, impedance, cascode_lines)


# cp_pfd at zero phase error

@dataclass
class Pulses:
    up_width: float
    dn_width: float
    overlap: float
    edges: dict

    @property
    def width(self):
        return (self.up_width + self.dn_width) / 2

    @property
    def skew(self):
        return self.up_width - self.dn_width

    @property
    def drive(self):
        """Output resistance of a shifter, from its UP edges into the fixture's load."""
        return (self.edges["up_rise"] + self.edges["up_fall"]) / 2 / (math.log(9) * LINE_LOAD)


PFD_TIMES = tuple(f"{line}_{event}" for line in ("up", "upb", "dn", "dnb") for event in ("on", "off", "full", "part"))
PFD_EDGES = ("up_rise", "up_fall", "dn_rise", "dn_fall")


def pulses_from(figures):
    """Pulse widths, overlap and edges from the times that the cp_pfd fixture prints in ps."""
    time = {name: figures[f"{name}_ps"] * 1e-12 for name in PFD_TIMES + PFD_EDGES}
    up_width = (time["up_off"] - time["up_on"] + time["upb_off"] - time["upb_on"]) / 2
    dn_width = (time["dn_off"] - time["dn_on"] + time["dnb_off"] - time["dnb_on"]) / 2
    full = max(time[f"{line}_full"] for line in ("up", "upb", "dn", "dnb"))
    part = min(time[f"{line}_part"] for line in ("up", "upb", "dn", "dnb"))
    edges = {name: time[name] for name in PFD_EDGES}
    if not (up_width > 0 and dn_width > 0 and all(edge > 0 for edge in edges.values())):
        raise BenchError("cp_pfd gives a pulse or edge of no positive width")
    return Pulses(up_width, dn_width, part - full, edges)


def fit_pfd(folder):
    stop = FIRST_EDGE + (PULSE - 0.5) * PERIOD
    path = bench.write_deck(folder, "model_pfd", deck.compose(
        deck.signoff_header(), deck.signoff_netlist(), deck.top_file(),
        bench.body("model_pfd", FIRST=f"{FIRST_EDGE:.6e}", STOP=f"{stop:.6e}", PULSE=PULSE,
                   EDGE=f"{FIRST_EDGE + (PULSE - 1) * PERIOD:.9e}"),
        title="* cplf model cp_pfd fixture"))
    output = bench.run_deck(path, folder, RUN_TIMEOUT)
    return pulses_from(ngspice.parse_figures(output, required=[f"{name}_ps" for name in PFD_TIMES + PFD_EDGES]))


# cp_core switched by bench pulses

def fit_injection(folder, blocks, pulses, code):
    """Charge per cycle into VCTRL with VX held on it and pulses of equal width on both pairs."""
    flat = pulses.width - STEP_RAMP
    (vbpc_r, vbpc_c), (vbnc_r, vbnc_c) = blocks.cascode_lines["vbpc"], blocks.cascode_lines["vbnc"]
    fields = {
        "IUP": f"{blocks.masters_up[4]:.9e}", "IDN": f"{blocks.masters_dn[4]:.9e}",
        "VBPC": f"{blocks.vbpc:.6f}", "VBNC": f"{blocks.vbnc:.6f}",
        "VBPC_R": f"{vbpc_r:.6e}", "VBPC_C": f"{vbpc_c:.6e}", "VBNC_R": f"{vbnc_r:.6e}", "VBNC_C": f"{vbnc_c:.6e}",
        "DRIVE_R": f"{pulses.drive:.6e}", "STEP": f"{STEP_RAMP:.6e}", "FLAT": f"{flat:.6e}", "HOLD": f"{HOLD:.6e}",
        "START": f"{FIRST_EDGE:.6e}", "STOP": f"{FIRST_EDGE + (PULSE - 0.4) * PERIOD:.6e}",
        "FROM": f"{FIRST_EDGE + (PULSE - 1.5) * PERIOD:.6e}", "TO": f"{FIRST_EDGE + (PULSE - 0.5) * PERIOD:.6e}",
    }
    for bit in range(4):
        fields[f"TRMB{bit}"] = "0" if code >> bit & 1 else "HIGH"

    path = bench.write_deck(folder, "model_inject", deck.compose(
        deck.signoff_header(), deck.signoff_netlist(), deck.top_file(), bench.body("model_inject", **fields),
        title="* cplf model cp_core switching fixture"))
    figures = ngspice.parse_figures(bench.run_deck(path, folder, RUN_TIMEOUT), required=("vctrl_from", "vctrl_to"))
    return (figures["vctrl_to"] - figures["vctrl_from"]) * HOLD


# noise of the bias, core and gate filters

def fit_noise(folder, corners):
    raw = Path(folder, "model_noise.raw")
    raw.unlink(missing_ok=True)
    path = bench.write_deck(folder, "model_noise", deck.compose(
        deck.signoff_header(), deck.signoff_netlist(), deck.top_file(),
        bench.body("model_noise", FIRST=f"{NOISE_FIRST:g}", LAST=f"{NOISE_LAST:g}", RAW=raw),
        title="* cplf model noise fixture"))
    bench.run_deck(path, folder, RUN_TIMEOUT)

    names, table = read_raw(raw)
    devices = subcircuit_devices(deck.signoff_netlist().read_text(), NOISE_INSTANCES.values())
    frequencies, parts, total = noise_parts(names, table, devices)
    fits = {part: model.NoiseFit.fit(frequencies, density, corners.get(part, math.inf))
            for part, density in parts.items()}
    simulated = float(np.sqrt(np.interp(NOISE_AT, frequencies, total)))
    return fits, simulated


# whole path on transistors

def path_name(mode, range_code, code, vctrl):
    return f"{mode}_r{range_code}_t{code}_{vctrl:.3f}".replace(".", "v")


def path_readings(folder, points=PATH_SET):
    """Whole-path UP-only and DN-only currents at (mode, range, trim, vctrl) points, each an operating point."""
    lines = []
    pins = None
    for mode, range_code, code, vctrl in points:
        up, dn = (1, 0) if mode == "up" else (0, 1)
        if (mode, range_code, code) != pins:
            lines += [f"alterparam tm_up={up}", f"alterparam tm_dn={dn}"]
            lines += [f"alterparam range{bit}={range_code >> bit & 1}" for bit in range(3)]
            lines += [f"alterparam trim{bit}={code >> bit & 1}" for bit in range(4)]
            lines.append("reset")
            pins = (mode, range_code, code)
        name = path_name(mode, range_code, code, vctrl)
        lines.append(f"alter vsmu dc={vctrl}")
        lines += ["op",
                  "let reading = i(vsmu)", "let node = v(vctrl)",
                  f'echo "path_{name} = $&reading"', f'echo "path_vctrl_{name} = $&node"']
    path = bench.write_deck(folder, "model_path", deck.compose(
        deck.signoff_header(), deck.signoff_netlist(), deck.top_file(),
        bench.body("model_path", READINGS="\n".join(lines)), title="* cplf model whole-path readings"))
    names = {path_name(*point): point for point in points}
    figures = ngspice.parse_figures(bench.run_deck(path, folder, RUN_TIMEOUT),
                                    required=[f"path_{name}" for name in names] + [f"path_vctrl_{name}" for name in names])

    readings = {}
    for name, point in names.items():
        current = figures[f"path_{name}"]
        if (current > 0) != (point[0] == "up") or current == 0:
            raise BenchError(f"the whole path reads {current:.4g} A in {name}, the wrong sign")
        readings[point] = (figures[f"path_vctrl_{name}"], abs(current))
    return readings


def predicted_current(pump, point, vctrl):
    mode, range_code, code, _ = point
    return pump.up(vctrl, code, range_code) if mode == "up" else pump.dn(vctrl, range_code)


def transient_charge(folder, code):
    """Signed net charge per cycle of the whole path at zero phase error, from a short run of the
    netcharge bench's deck with the tester's code."""
    start = bench.FIRST_EDGE + (TRANSIENT_SKIP + 0.5) * PERIOD
    stop = start + TRANSIENT_CYCLES * PERIOD
    path = bench.corner_deck(folder, "netcharge", TSTOP=f"{stop + PERIOD / 2:.6e}", TFROM=f"{start:.6e}",
                             TTO=f"{stop:.6e}", **bench.pin_levels(code, 0, 0))
    figures = ngspice.parse_figures(bench.run_deck(path, folder), required=("charge_total",))
    return figures["charge_total"] / TRANSIENT_CYCLES


def conduction_fraction(pulses):
    """Share of the reference period in which each source drives the output in lock."""
    return pulses.width * FREF


# the bench

def run_model(folder):
    blocks = fit_blocks(folder)
    pulses = fit_pfd(folder)
    fits, simulated_noise = fit_noise(folder, blocks.corners)

    pump = pump_from(blocks.masters_up, blocks.masters_dn, blocks.vctrl_up, blocks.ratio_up,
                     blocks.vctrl_dn, blocks.ratio_dn)

    # the tester's rule on the model's currents at the trim condition, then every figure at this corner
    code = fit_trim_pump(folder).trim_code()
    iup, idn = pump.up(1.5, code), pump.dn(1.5)
    offset, gm = blocks.ota[1.5]

    # the switching fixture holds VX on VCTRL, so its charge less the mismatch over the pulse leaves
    # the switches' own injection, feedthrough and unequal turn-over
    switched = fit_injection(folder, blocks, pulses, code)
    injection = switched - (iup - idn) * pulses.width
    charge = model.charge_at_zero(iup, idn, pulses.width, pulses.skew, blocks.c_up, blocks.c_dn, offset, gm, injection)
    simulated_charge = transient_charge(folder, code)

    readings = path_readings(folder)
    predicted = {point: predicted_current(pump, point, vctrl) for point, (vctrl, _) in readings.items()}
    measured = {point: current for point, (_, current) in readings.items()}
    error, worst = model.worst_error_pct(predicted, measured)

    # both sources are held on in the .noise estimate, though in lock each conducts only for the reset
    # pulse. the locked figure scales the noise power by that fraction, which holds for the white parts;
    # the gate-line parts lie far below fref and scale by its square, so it is an upper estimate too
    noise = model.total_noise(fits, NOISE_AT)
    icp = (iup + idn) / 2
    spur = model.spur_dbc(charge.total, blocks.impedance)
    phase_noise = model.pll_phase_noise_dbc_hz(noise, icp)
    fraction = conduction_fraction(pulses)
    locked_phase_noise = model.pll_phase_noise_dbc_hz(noise * math.sqrt(fraction), icp)
    linearity = model.linearity_error_pct([sign * offset_time for offset_time in LINEARITY_OFFSETS for sign in (1, -1)],
                                          iup, idn, blocks.c_up, blocks.c_dn, blocks.c_vx)

    say("transistor readings, whole path (cplf as signoff supplies it), operating points")
    for point, (vctrl, current) in readings.items():
        name = path_name(*point)
        say(f"path_{name}_ua = {current * 1e6:.4f}")
        say(f"path_vctrl_{name} = {vctrl:.4f}")
    say("block simulation, cp_bias, cp_core and the gate filters in one .noise fixture, both sources on")
    say(f"noise_fixture_100k_pa = {simulated_noise * 1e12:.4f}")
    say(f"whole-path transient at zero phase error, {TRANSIENT_CYCLES} cycles after {TRANSIENT_SKIP}, trim {code}")
    say(f"transient_charge_fc = {simulated_charge * 1e15:.4f}")

    say("every figure below comes from the Python model (pump/model.py), fitted to block simulations at this corner")
    for point, current in predicted.items():
        say(f"model_{path_name(*point)}_ua = {current * 1e6:.4f}")
    say(f"current_error_pct = {error:.4f}")
    say(f"model worst point: {path_name(*worst)}")
    say(f"charge_error_fc = {abs(charge.total - simulated_charge) * 1e15:.4f}")
    say(f"spur_dbc = {spur:.3f}")
    say(f"pll_phase_noise_dbc_hz = {phase_noise:.3f}")
    say(f"conduction_fraction = {fraction:.5f}")
    say(f"pll_phase_noise_locked_dbc_hz = {locked_phase_noise:.3f}")
    say(f"net_charge_fc = {abs(charge.total) * 1e15:.4f}")
    say(f"signed_net_charge_fc = {charge.total * 1e15:.4f}")
    say(f"charge_mismatch_fc = {charge.mismatch * 1e15:.4f}")
    say(f"charge_steering_fc = {charge.steering * 1e15:.4f}")
    say(f"charge_skew_fc = {charge.skew * 1e15:.4f}")
    say(f"charge_injection_fc = {charge.injection * 1e15:.4f}")
    say(f"linearity_error_pct = {linearity:.4f}")
    say(f"noise_100k_pa = {noise * 1e12:.4f}")
    for part in sorted(fits):
        fit = fits[part]
        say(f"noise_{part}_pa = {math.sqrt(fit(NOISE_AT)) * 1e12:.4f}")
        say(f"noise_{part}_white_pa = {math.sqrt(fit.white) * 1e12:.4f}")
        say(f"noise_{part}_flicker_pa_at_1hz = {math.sqrt(fit.flicker) * 1e12:.4f}")
    for part, corner in blocks.corners.items():
        say(f"{part}_corner_khz = {corner * 1e-3:.4f}")
    say(f"trim_code = {code}")
    say(f"trim_code_at_corner = {pump.trim_code()}")
    say(f"iup_1v5_ua = {iup * 1e6:.4f}")
    say(f"idn_1v5_ua = {idn * 1e6:.4f}")
    say(f"di_1v5_ua = {(iup - idn) * 1e6:.4f}")
    say(f"master_up_ua = {pump.master_up(4) * 1e6:.4f}")
    say(f"master_dn_ua = {pump.master_dn(4) * 1e6:.4f}")
    say(f"master_up_lsb_ua = {pump.master_up.slope * 1e6:.4f}")
    say(f"master_dn_lsb_ua = {pump.master_dn.slope * 1e6:.4f}")
    say(f"master_fit_residual_pct = {max(pump.master_up.residual, pump.master_dn.residual) * 100:.4f}")
    for vctrl in PATH_POINTS:
        say(f"ratio_up_{point_name(vctrl)} = {pump.ratio_up(vctrl):.5f}")
        say(f"ratio_dn_{point_name(vctrl)} = {pump.ratio_dn(vctrl):.5f}")
    for vctrl, (ota_offset, ota_gm) in blocks.ota.items():
        say(f"offset_{point_name(vctrl)}_mv = {ota_offset * 1e3:.4f}")
        say(f"gm_{point_name(vctrl)}_ms = {ota_gm * 1e3:.4f}")
    say(f"width_ns = {pulses.width * 1e9:.4f}")
    say(f"overlap_ns = {pulses.overlap * 1e9:.4f}")
    say(f"skew_ps = {pulses.skew * 1e12:.4f}")
    say(f"c_up_ff = {blocks.c_up * 1e15:.3f}")
    say(f"c_dn_ff = {blocks.c_dn * 1e15:.3f}")
    say(f"c_vx_pf = {blocks.c_vx * 1e12:.4f}")
    say(f"drive_kohm = {pulses.drive * 1e-3:.4f}")
    say(f"vbpc_kohm = {blocks.cascode_lines['vbpc'][0] * 1e-3:.4f}")
    say(f"vbnc_kohm = {blocks.cascode_lines['vbnc'][0] * 1e-3:.4f}")
    say(f"z_fref_ohm = {blocks.impedance:.3f}")


def main(arguments):
    if arguments:
        print("usage: python3 -m pump.modelbench", file=sys.stderr)
        return 2
    try:
        folder = deck.signoff_folder()
        ngspice.write_spiceinit(folder)
        run_model(folder)
    except (BenchError, model.ModelError, trim.TrimError, ngspice.NgspiceError, deck.DeckError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
