"""Verilog-A model of the regulator, characterised from block simulations at the running corner."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

PDK = "ihp-sg13g2"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = pathlib.Path("build/model/matlo_ldo.osdi")
SPEED_REPORT = pathlib.Path("build/model/speed.txt")

REFERENCE_V = 0.5
LOAD_A = 1e-3
PSRR_HZ = 1e3
SWEEP_STEP_V = 0.005
VSD_STEP_V = 0.01
OTA_SWEEP_V = 0.3
OTA_STEP_V = 0.001
OTA_SETTLE_US = 40

# the ekv fit covers the pass currents that the load step and the psrr point reach
FIT_CURRENTS_A = (20e-6, 3e-3)
EARLY_LOW_A = 0.1e-3
SWEEP_FLOOR_A = 1e-6

# load-step record and windows, as in the loadstep bench
STEP_BASE_US = (59.0, 60.0)
STEP_DROOP_US = (60.5, 100.0)

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|unknown subckt|could not find|unable to open|doanalyses",
    re.IGNORECASE | re.MULTILINE,
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


# ngspice output

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite: {text!r}")
    return value


def parse_values(text, names):
    """The values printed as 'name = number' for each of names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise ModelError(f"{name} is printed twice")
        found[name] = number(match[2], name)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    return found


def read_table(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ModelError("the table is empty")
    header, rows = lines[0], lines[1:]
    if not rows:
        raise ModelError("the table has no rows")
    columns = {name: [] for name in header}
    for row in rows:
        if len(row) != len(header):
            raise ModelError(f"a row has {len(row)} columns, the header {len(header)}")
        for name, word in zip(header, row):
            columns[name].append(number(word, name))
    missing = [name for name in names if name not in columns]
    if missing:
        raise ModelError(f"the table has no column {', '.join(missing)}")
    return {name: columns[name] for name in names}


def check_log(text):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise ModelError(f"ngspice reported a failure: {line.strip()}")


# records

def interpolate(xs, ys, x):
    """Linear interpolation of ys at x over xs in rising order; x must lie within them."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("a record needs two points or more")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ModelError("the record's scale does not rise")
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:g} lies outside the record, {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    raise ModelError("interpolation ran off the record")


def crossing(xs, ys, level):
    """The first x at which ys passes level, linearly interpolated."""
    for index in range(1, len(xs)):
        low, high = ys[index - 1] - level, ys[index] - level
        if low == 0:
            return xs[index - 1]
        if low * high < 0 or high == 0:
            return xs[index - 1] + (xs[index] - xs[index - 1]) * low / (low - high)
    raise ModelError(f"the record never reaches {level:g}")


def psrr_db(frequencies, gain_db, at_hz=PSRR_HZ):
    """Rejection at one frequency from the gain from VIN to VOUT in dB, interpolated in log f."""
    logs = [math.log10(frequency) for frequency in frequencies]
    return -interpolate(logs, gain_db, math.log10(at_hz))


def average(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule, with the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise ModelError(f"the window {start:g} to {stop:g} lies outside the record")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def droop_mv(times, vout, base=STEP_BASE_US, window=STEP_DROOP_US):
    """VOUT's average over the base window less its lowest point in the step window, in mV."""
    scale = 1e-6
    before = average(times, vout, base[0] * scale, base[1] * scale)
    inside = [v for t, v in zip(times, vout) if window[0] * scale <= t <= window[1] * scale]
    if not inside or times[-1] < window[1] * scale:
        raise ModelError("the record does not cover the step window")
    return (before - min(inside)) * 1e3


# parameters from sweeps

def rising_part(current, floor):
    """Indices of the sweep from where the current last passes floor, which must rise from there on."""
    start = max((k for k, value in enumerate(current) if value < floor), default=-1) + 1
    indices = list(range(start, len(current)))
    if len(indices) < 2:
        raise ModelError(f"the sweep stays below {floor:g} A")
    if any(current[b] <= current[a] for a, b in zip(indices, indices[1:])):
        raise ModelError("the pass current does not rise with vsg")
    return indices


def softplus(u):
    return u + math.log1p(math.exp(-u)) if u > 0 else math.log1p(math.exp(u))


def ekv_current(vsg, ispec, vth, nvt):
    return ispec * softplus((vsg - vth) / (2 * nvt)) ** 2


def ekv_through(point, ispec):
    """vth and nvt of the ekv curve with this ispec through the current and gm of point."""
    current, gm, vsg = point
    root = math.sqrt(current / ispec)
    nvt = current * -math.expm1(-root) / (root * gm)
    vth = vsg - 2 * nvt * math.log(math.expm1(root))
    return vth, nvt


def fit_ekv(vsg, current, point, span=FIT_CURRENTS_A):
    """ispec, vth and nvt of the pass device.

    The curve goes exactly through the operating point's current and gm, and ispec is chosen
    for the least squared relative error over the currents within span.
    """
    used = [(v, i) for v, i in zip(vsg, current) if span[0] <= i <= span[1]]
    if len(used) < 5:
        raise ModelError(f"only {len(used)} points of the sweep lie within {span[0]:g} to {span[1]:g} A")
    if point[0] <= 0 or point[1] <= 0:
        raise ModelError("the operating point needs a positive current and gm")

    def error(log_ispec):
        vth, nvt = ekv_through(point, math.exp(log_ispec))
        return sum((ekv_current(v, math.exp(log_ispec), vth, nvt) / i - 1) ** 2 for v, i in used)

    # golden-section search over six decades around the operating current
    low, high = math.log(point[0] * 1e-3), math.log(point[0] * 1e3)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    ispec = math.exp((low + high) / 2)
    vth, nvt = ekv_through(point, ispec)
    worst = max(abs(ekv_current(v, ispec, vth, nvt) / i - 1) for v, i in used)
    return {"ispec": ispec, "vth": vth, "nvt": nvt, "fit_error": worst}


def early_slope(low, high):
    """Exponent of the Early voltage's power law in the current from two (current, va) points."""
    (i0, va0), (i1, va1) = low, high
    if min(i0, va0, i1, va1) <= 0 or i0 == i1:
        raise ModelError("Early voltages need two different positive currents and positive voltages")
    return math.log(va1 / va0) / math.log(i1 / i0)


def ota_large_signal(vd, current):
    """Offset, the slope there and the largest source and sink currents of an ota sweep."""
    offset = crossing(vd, current, 0.0)
    index = min(range(1, len(vd) - 1), key=lambda k: abs(vd[k] - offset))
    slope = (current[index + 1] - current[index - 1]) / (vd[index + 1] - vd[index - 1])
    source, sink = max(current), -min(current)
    if slope <= 0:
        raise ModelError(f"the ota's output current falls with its input ({slope:g} S)")
    if source <= 0 or sink <= 0:
        raise ModelError("the ota sweep does not reach both signs of output current")
    return {"vos": offset, "gm_dc": slope, "isource": source, "isink": sink}


# decks

def block_deck(title, includes, body, control):
    lines = [title, *(f'.include "{path}"' for path in includes), "", *body, "", ".control",
             "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", *control,
             ".endc", ".end", ""]
    return "\n".join(lines)


def pass_body(vdd, vout):
    return [
        f"vin vin 0 {vdd}",
        f"vhold vout 0 {vout}",
        "* the gate is held without a source resistance, which would enter the measured admittances",
        f"vgate gate 0 {vdd}",
        f"vcontrol control 0 {vdd}",
        "",
        "* clamp off, divider on, discharge off, code 4",
        "rrun control run 1k",
        "rben control ben 1k",
        "rbenb benb 0 1k",
        "rsel_on control sel_on 1k",
        "rsel_off sel_off 0 1k",
        "xpass vin 0 gate vout fb pgfb run ben benb sel_off sel_off sel_off sel_off sel_on sel_off sel_off",
        "+ sel_off matlo_pass",
    ]


def divider_deck(header, netlist, vdd):
    control = [
        "op",
        "let beta = v(fb)/v(vout)",
        "let divider_a = -i(vhold)",
        "print beta divider_a",
    ]
    return block_deck("* matlo model: divider at code 4 with the pass device off", (header, netlist),
                      pass_body(vdd, 1.2), control)


def pass_sweep_deck(header, netlist, vdd, vreg):
    control = []
    for name, vout in (("low", vreg + VSD_STEP_V), ("mid", vreg), ("high", vreg - VSD_STEP_V)):
        control += [
            f"alter vhold dc = {vout:.9g}",
            f"dc vgate {vdd - 0.2:.6g} {vdd - 1.4:.6g} -{SWEEP_STEP_V}",
            "let vsg = v(vin) - v(gate)",
            "let ipass = -i(vin)",
            f"wrdata pass_{name}.txt vsg ipass",
        ]
    return block_deck("* matlo model: pass device swept in vsg at three vsd", (header, netlist),
                      pass_body(vdd, vreg), control)


def pass_ac_deck(header, netlist, vdd, vreg, vgate):
    omega = 2 * math.pi * PSRR_HZ
    control = [
        f"alter vgate dc = {vgate:.9g}",
        "op",
        "let ipass_op = -i(vin)",
        "print ipass_op",
        "",
        "* gate driven: gm",
        "alter vgate ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        "let gm2 = -real(i(vhold))",
        "print gm2",
        "",
        "* vin and gate together: vsd alone moves",
        "alter vin ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        "let gds2 = real(i(vhold))",
        "print gds2",
        "",
        "* capacitances from the current into the held gate, which the phase of gm leaves alone",
        "alter vgate ac = 0",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        f"let cgs = imag(i(vgate))/{omega:.9g}",
        "print cgs",
        "alter vin ac = 0",
        "alter vhold ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        f"let cgd = imag(i(vgate))/{omega:.9g}",
        f"let cvout = -imag(i(vhold))/{omega:.9g}",
        "print cgd cvout",
    ]
    return block_deck("* matlo model: pass stage small signal at 1 mA", (header, netlist), pass_body(vdd, vreg), control)


def ota_body(vdd, vreg, vgate):
    return [
        f"vin vin 0 {vdd}",
        f"vhold out 0 {vgate:.9g}",
        f"vcc_foot vout 0 {vreg:.9g}",
        f"vinp inp_source 0 {REFERENCE_V}",
        "rinp inp_source inp 1k",
        f"vref vref_source 0 {REFERENCE_V}",
        "rref vref_source vref 1k",
        "iref 0 ibias_source 5u",
        "rbias_par ibias_source 0 10meg",
        "rbias ibias_source ibias 1k",
        "",
        "* bias enabled after 2 us while settling",
        ".param settling=1",
        f".param low={{{vdd}*(1-settling)}}",
        f"vben ben_source 0 pwl(0 {{low}} 2u {{low}} 2.005u {vdd})",
        "rben ben_source ben 1k",
        f"vbenb benb_source 0 pwl(0 {{{vdd}-low}} 2u {{{vdd}-low}} 2.005u 0)",
        "rbenb benb_source benb 1k",
        "",
        "* bias mirror and error amplifier, with the comparator's pair as a resistor on csc, as in the ota bench",
        "xbias vin 0 ibias ben benb vbn vbnc vbns vbp vbpc matlo_bias",
        "xea vin 0 ben inp vref out vout csc nwc vbn vbnc vbns vbpc matlo_ea",
        "rcsc vin csc 200k",
    ]


def ota_deck(root, header, netlist, vdd, vreg, vgate):
    omega = 2 * math.pi * PSRR_HZ
    control = [
        "* the blocks have false operating points, so settle in a transient and reload with its last point",
        f"tran 0.2u {OTA_SETTLE_US}u {OTA_SETTLE_US - 0.4:g}u 20n",
        "set filetype=ascii",
        "write settle.raw",
        f"shell PYTHONPATH={root} python3 -m matlo.nodeset settle.raw ota.sp settled.sp",
        "source settled.sp",
        "",
        "* small signal with both inputs at the reference, within a few mV of the offset",
        "op",
        "let iota_op = i(vhold)",
        "print iota_op",
        "alter vinp ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        "let gm1 = real(i(vhold)/(v(inp) - v(vref)))",
        "print gm1",
        "alter vinp ac = 0",
        "alter vhold ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        "let gout1 = -real(i(vhold))",
        f"let cgate = -imag(i(vhold))/{omega:.9g}",
        "print gout1 cgate",
        "alter vhold ac = 0",
        "alter vin ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        "let ivin1 = real(i(vhold))",
        "print ivin1",
        "alter vin ac = 0",
        "alter vcc_foot ac = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        f"let cc = imag(i(vhold))/{omega:.9g}",
        "print cc",
        "",
        "* large signal, swept out from the balanced point each way",
        f"dc vinp {REFERENCE_V} {REFERENCE_V + OTA_SWEEP_V:.6g} {OTA_STEP_V}",
        "let vd = v(inp) - v(vref)",
        "let iota = i(vhold)",
        "wrdata ota_up.txt vd iota",
        f"dc vinp {REFERENCE_V} {REFERENCE_V - OTA_SWEEP_V:.6g} -{OTA_STEP_V}",
        "let vd = v(inp) - v(vref)",
        "let iota = i(vhold)",
        "wrdata ota_down.txt vd iota",
    ]
    return block_deck("* matlo model: error amplifier with its output held at the pass gate", (header, netlist),
                      ota_body(vdd, vreg, vgate), control)


MODEL_PARAMETERS = (
    "gm1", "isource", "isink", "vos", "gout1", "kvin", "cout1", "vgate0", "vin0", "cc",
    "ispec", "vth", "nvt", "early", "early_slope", "iref", "vsd0", "cgs", "cgd", "rdiv", "beta", "cout",
)


def model_card(parameters):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"no value for the model parameters {', '.join(missing)}")
    words = [f"{name}={number(str(parameters[name]), name):.9g}" for name in MODEL_PARAMETERS]
    lines = [".model ldo matlo_ldo"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return lines


def load_lines(source):
    return [
        f"iload_ref 0 load_gate {source}",
        "xload_ref load_gate load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40",
        "xload vout load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40",
    ]


def model_body(parameters, vdd, vin_ac, load_source):
    return [
        *model_card(parameters),
        f"vin vin 0 dc {vdd} ac {vin_ac}",
        f"vref vref_source 0 {REFERENCE_V}",
        "rref vref_source vref 1k",
        "nldo vin 0 vref vout ldo",
        "",
        "* nmos mirror load, as in the transistor benches",
        *load_lines(load_source),
    ]


def model_psrr_deck(header, parameters, vdd):
    control = [
        "op",
        "print v(vout)",
        "ac dec 10 100 10k",
        "let gain_db = vdb(vout)",
        "wrdata model_ac.txt gain_db",
    ]
    return block_deck("* matlo model: psrr", (header,), model_body(parameters, vdd, 1, f"dc {LOAD_A:g}"),
                      control)


def step_source(loadstep_deck):
    match = re.search(r"(?im)^iload_ref\s+0\s+load_gate\s+(pwl\([^)]*\))", loadstep_deck)
    if not match:
        raise ModelError("the loadstep bench has no pwl load on iload_ref")
    return match[1]


def transient_line(loadstep_deck):
    match = re.search(r"(?im)^\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", loadstep_deck)
    if not match:
        raise ModelError("the loadstep bench has no transient line with a step limit")
    return match.groups()


def model_step_deck(header, parameters, vdd, loadstep_deck, stop=None):
    step, end, start, limit = transient_line(loadstep_deck)
    control = [
        f"tran {step} {stop or end} {start} {limit}",
        "let vout_model = v(vout)",
        "wrdata model_step.txt vout_model",
    ]
    return block_deck("* matlo model: load steps of the loadstep bench", (header,),
                      model_body(parameters, vdd, 0, step_source(loadstep_deck)), control)


def transistor_deck(root, header, netlist, bench_deck, vdd, dvdd):
    """A bench's deck with the corner's models and cells included in place of core.inc."""
    core = re.compile(r"(?im)^\.include\s+\$ROOT/benches/include/core\.inc\s*$")
    if not core.search(bench_deck):
        raise ModelError("the bench no longer includes core.inc")
    includes = "\n".join(f'.include "{path}"' for path in (header, netlist, root / "spice/matlo_core.spice", STDCELLS))
    text = core.sub(lambda _: includes, bench_deck).replace("$ROOT", str(root))
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    supplies = f".param vdd={vdd:.6g}\n.param dvdd={dvdd:.6g}\n.param iload={LOAD_A:g}\n.end"
    text, ends = re.subn(r"(?im)^\.end\s*$", lambda _: supplies, text)
    if ends != 1:
        raise ModelError("the bench must end with exactly one .end")
    return text


# runs

def simulate(folder, name, text, init=()):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / PDK / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    if init:
        with open(folder / ".spiceinit", "a") as spiceinit:
            spiceinit.write("\n" + "\n".join(init) + "\n")
    deck = folder / name
    deck.write_text(text)
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    seconds = time.monotonic() - started
    log = result.stdout + "\n" + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck}")
    check_log(log)
    return log, seconds


def table(folder, name, names):
    path = folder / name
    if not path.is_file():
        raise ModelError(f"ngspice wrote no {path}")
    return read_table(path.read_text(), names)


def characterise(root, folder, header, netlist, vdd):
    """Model parameters from the pass stage and the error amplifier at this corner."""
    divider = parse_values(simulate(folder, "divider.sp", divider_deck(header, netlist, vdd))[0],
                           ("beta", "divider_a"))
    beta = divider["beta"]
    rdiv = 1.2 / divider["divider_a"]
    vreg = REFERENCE_V / beta

    simulate(folder, "pass_sweep.sp", pass_sweep_deck(header, netlist, vdd, vreg))
    sweeps = {name: table(folder, f"pass_{name}.txt", ("vsg", "ipass")) for name in ("low", "mid", "high")}
    if any(sweep["vsg"] != sweeps["mid"]["vsg"] for sweep in sweeps.values()):
        raise ModelError("the three pass sweeps have different gate points")
    conducting = rising_part(sweeps["mid"]["ipass"], SWEEP_FLOOR_A)
    vsg = [sweeps["mid"]["vsg"][k] for k in conducting]
    current = [sweeps["mid"]["ipass"][k] for k in conducting]
    operating = LOAD_A + vreg / rdiv
    vsg_operating = interpolate(current, vsg, operating)

    log, _ = simulate(folder, "pass_ac.sp", pass_ac_deck(header, netlist, vdd, vreg, vdd - vsg_operating))
    small = parse_values(log, ("ipass_op", "gm2", "cgs", "cgd", "gds2", "cvout"))
    fit = fit_ekv(vsg, current, (small["ipass_op"], small["gm2"], vsg_operating))

    # early voltage at the operating point from the ac run, its slope from the sweeps
    gds = [(sweeps["high"]["ipass"][k] - sweeps["low"]["ipass"][k]) / (2 * VSD_STEP_V) for k in conducting]
    early_low = interpolate(current, [i / g for i, g in zip(current, gds)], EARLY_LOW_A)
    early_operating = interpolate(current, [i / g for i, g in zip(current, gds)], operating)
    early = small["ipass_op"] / small["gds2"]

    log, _ = simulate(folder, "ota.sp", ota_deck(root, header, netlist, vdd, vreg, vdd - vsg_operating))
    ota = parse_values(log, ("iota_op", "gm1", "gout1", "cgate", "ivin1", "cc"))
    up, down = (table(folder, f"ota_{name}.txt", ("vd", "iota")) for name in ("up", "down"))
    large = ota_large_signal(down["vd"][:0:-1] + up["vd"], down["iota"][:0:-1] + up["iota"])

    parameters = {
        "gm1": ota["gm1"],
        "isource": large["isource"],
        "isink": large["isink"],
        "vos": large["vos"],
        "gout1": ota["gout1"],
        "kvin": ota["ivin1"] / ota["gout1"],
        "cout1": ota["cgate"] - ota["cc"],
        "vgate0": vdd - vsg_operating,
        "vin0": vdd,
        "cc": ota["cc"],
        "ispec": fit["ispec"],
        "vth": fit["vth"],
        "nvt": fit["nvt"],
        "early": early,
        "early_slope": early_slope((EARLY_LOW_A, early_low), (operating, early_operating)),
        "iref": small["ipass_op"],
        "vsd0": vdd - vreg,
        "cgs": small["cgs"],
        "cgd": small["cgd"],
        "rdiv": rdiv,
        "beta": beta,
        "cout": small["cvout"] - small["cgd"],
    }
    checks = {"ota_gm_dc": large["gm_dc"], "ekv_fit_error": fit["fit_error"], "gm2": small["gm2"],
              "gds2": small["gds2"], "ota_current_op": ota["iota_op"]}
    return parameters, checks


def osdi_init(root):
    osdi = root / OSDI
    if not osdi.is_file():
        raise ModelError(f"missing {osdi}: run make first")
    return [f"osdi '{osdi}'"]


def model_psrr(root, folder, header, parameters, vdd):
    simulate(folder, "model_psrr.sp", model_psrr_deck(header, parameters, vdd), osdi_init(root))
    record = table(folder, "model_ac.txt", ("frequency", "gain_db"))
    return psrr_db(record["frequency"], record["gain_db"])


def model_droop(root, folder, header, parameters, vdd, stop="100u"):
    loadstep = (root / "benches/loadstep.sp").read_text()
    _, seconds = simulate(folder, "model_step.sp", model_step_deck(header, parameters, vdd, loadstep, stop),
                          osdi_init(root))
    record = table(folder, "model_step.txt", ("time", "vout_model"))
    return droop_mv(record["time"], record["vout_model"]), seconds


def transistor_psrr(root, folder, header, netlist, vdd, dvdd):
    deck = transistor_deck(root, header, netlist, (root / "benches/psrr.sp").read_text(), vdd, dvdd)

    # the psrr bench reloads its own deck by the name run.sp
    log, _ = simulate(folder / "transistors", "run.sp", deck)
    return parse_values(log, ("psrr_1k_db",))["psrr_1k_db"]


def speed(root, folder, header, netlist, parameters, vdd, dvdd, report):
    """Times the transistors and the model on the whole record of the loadstep bench."""
    deck = transistor_deck(root, header, netlist, (root / "benches/loadstep.sp").read_text(), vdd, dvdd)
    log, transistor_seconds = simulate(folder / "speed", "loadstep.sp", deck)
    transistor_droop = parse_values(log, ("droop_mv",))["droop_mv"]
    model_droop_mv, model_seconds = model_droop(root, folder / "speed", header, parameters, vdd, stop=None)
    lines = [
        f"load-step record of the loadstep bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
        f"one ngspice thread each",
        f"transistors: {transistor_seconds:.2f} s, droop {transistor_droop:.1f} mV",
        f"model: {model_seconds:.2f} s, droop {model_droop_mv:.1f} mV",
        f"transistor time over model time: {transistor_seconds / model_seconds:.1f}",
    ]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print(f"speed_transistor_s = {transistor_seconds:.3f}")
    print(f"speed_model_s = {model_seconds:.3f}")
    print(f"speed_ratio = {transistor_seconds / model_seconds:.2f}")


def environment_path(name):
    if not os.environ.get(name):
        raise ModelError(f"{name} is not set")
    path = pathlib.Path(os.environ[name])
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise ModelError(f"missing {path}")
    return path


def main():
    root = pathlib.Path.cwd()
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = number(os.environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")
    dvdd = number(os.environ.get("SIGNOFF_DVDD", ""), "SIGNOFF_DVDD")

    parameters, checks = characterise(root, folder / "blocks", header, netlist, vdd)
    for name in MODEL_PARAMETERS:
        print(f"model_{name} = {parameters[name]:.6g}")
    for name, value in checks.items():
        print(f"check_{name} = {value:.6g}")

    model = model_psrr(root, folder / "model", header, parameters, vdd)
    droop, _ = model_droop(root, folder / "model", header, parameters, vdd)
    transistors = transistor_psrr(root, folder, header, netlist, vdd, dvdd)

    print(f"psrr_model_db = {model:.4f}")
    print(f"psrr_transistors_db = {transistors:.4f}")
    print(f"psrr_delta_db = {model - transistors:.4f}")
    print(f"droop_mv = {droop:.3f}")

    # make model-speed asks for the timing through a parameter of the run
    if os.environ.get("SIGNOFF_SPEED"):
        speed(root, folder, header, netlist, parameters, vdd, dvdd, root / SPEED_REPORT)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
