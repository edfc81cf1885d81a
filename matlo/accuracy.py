import fcntl
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from matlo import nodeset, trim

LOADS_UA = (0, 2000)
LIMITS = pathlib.Path("signoff/matlo.limits.toml")
TYPICAL_CORNER = "tt"
PDK = "ihp-sg13g2"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

LIB_LINE = re.compile(r"\.lib\s+(\S+)\s+(mos|res|cap|hbt|dio)_([a-z]+?)(_mismatch|_stat)?", re.IGNORECASE)
PARAM_LINE = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def typical_corner(root):
    corners = tomllib.loads((root / LIMITS).read_text())["corner"]
    for corner in corners:
        if corner["name"] == TYPICAL_CORNER:
            return corner
    raise BenchError(f"{LIMITS} has no corner named {TYPICAL_CORNER}")


def model_section(line):
    """The path, device, section and variant of a header's .lib line."""
    match = LIB_LINE.fullmatch(line)
    if not match:
        raise BenchError(f"unknown model section in the header: {line}")
    variant = match.group(4)
    if variant and variant.lower() == "_stat":
        raise BenchError(f"process variation is not supported here: {line}")
    return match.groups()


def typical_header(corner_header, corner):
    """The corner header moved to the typical corner, keeping its seed and so its mismatch draw."""
    sections = {
        "mos": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "hbt": corner.get("hbt", "typ"),
        "dio": corner["process"],
    }
    params = dict(corner.get("params", {}), vdd=corner["vdd"])
    lines, seeds = [], 0
    for line in corner_header.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".lib"):
            path, device, _, variant = model_section(stripped)

            # the diode models have no mismatch section
            suffix = variant if variant and device.lower() != "dio" else ""
            line = f".lib {path} {device}_{sections[device.lower()]}{suffix}"
        elif lowered.startswith(".temp"):
            line = f".temp {corner['temp']}"
        elif lowered.startswith(".param"):
            match = PARAM_LINE.fullmatch(stripped)
            if not match or match.group(1) not in params:
                raise BenchError(f"no typical value for the header line: {stripped}")
            line = f".param {match.group(1)}={params[match.group(1)]}"
        elif lowered.startswith(".option") and "seed" in lowered:
            seeds += 1
        lines.append(line)
    if seeds != 1:
        raise BenchError(f"the header must set the seed exactly once, found {seeds}")
    return "\n".join(lines) + "\n"


def nominal_header(header):
    """A header without its mismatch sections and seed, the same for every sample of its corner."""
    lines = []
    for line in header.splitlines()[1:]:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".lib"):
            path, device, section, _ = model_section(stripped)
            line = f".lib {path} {device}_{section}"
        elif lowered.startswith(".option"):
            line = re.sub(r"\bseed\s*=\s*\S+\s*", "", line, flags=re.IGNORECASE).rstrip()
            if line.strip().lower() in (".option", ".options"):
                continue
        lines.append(line)
    return "* nominal\n" + "\n".join(lines) + "\n"


WAKE_END_US = 45
SEGMENT_US = 15
LOAD_EDGE_US = 1.0

# the code lines switch in 5 ns, as EN does, because a level shifter on a slow input takes
# hundreds of time points to flip
CODE_EDGE_US = 0.005


def snake(points):
    """Points with the loads in rising order and the codes snaking within each load.

    The load only ever steps up, because a step down leaves VOUT high for several
    microseconds, with only the divider to discharge it.
    """
    ordered = []
    for index, load in enumerate(sorted({load for _, load in points})):
        codes = sorted(code for code, point_load in points if point_load == load)
        ordered += [(code, load) for code in (codes if index % 2 == 0 else codes[::-1])]
    return ordered


def steps(values, scale=1.0, edge_us=LOAD_EDGE_US, first_end_us=WAKE_END_US):
    """A pwl that holds values[k] in segment k, changing at the segment boundaries.

    Only a change of level gets vertices, because each vertex is a breakpoint that restarts
    the time step.
    """
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        boundary = first_end_us + SEGMENT_US * (index - 1)
        pairs += [(boundary, values[index - 1]), (boundary + edge_us, values[index])]
    return "pwl(" + " ".join(f"{time:.6g}u {value * scale:.6g}" for time, value in pairs) + ")"


def circuit(root, header, netlist, points, start):
    """The core with its sources, waking from zero or, with a start, enabled from a settled state.

    The start is a file of .ic lines of the settled core. Its first segment then ends one segment
    after the start instead of after the wake.
    """
    first_end_us = WAKE_END_US if start is None else SEGMENT_US
    sources = [header, netlist, root / "spice/matlo_core.spice"]
    lines = ["* matlo output accuracy, settled points of one transient"]
    lines += [f'.include "{path}"' for path in sources]
    lines += [
        "",
        "vin vin 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "vref vref_source 0 0.5",
        "rref vref_source vref 1k",
        "vbias bias_supply 0 1.2",
        "ibias bias_supply bias_source 5u",
        "rbias bias_source ibias 1k",
        "",
        "* reference filter bypassed",
        "rph1 ph1 0 1k",
        "rph2 ph2 0 1k",
        "rfilt filt 0 1k",
        "",
    ]
    if start is None:
        lines += [
            "* wake in the sequencer's order, then hold",
            "ven en_source 0 pwl(0 0 1u 0 1.005u {dvdd})",
            "vbias_en bias_en_source 0 pwl(0 0 12u 0 12.005u {dvdd})",
            "vrun run_source 0 pwl(0 0 16u 0 16.005u {dvdd})",
        ]
    else:
        lines += [
            "* enabled throughout, from the settled core's node voltages",
            f'.include "{start}"',
            "ven en_source 0 {dvdd}",
            "vbias_en bias_en_source 0 {dvdd}",
            "vrun run_source 0 {dvdd}",
        ]
    lines += [
        "ren en_source en 1k",
        "rbias_en bias_en_source bias_en 1k",
        "rrun run_source run 1k",
        "",
        "* one-hot code and load, one segment a point",
    ]
    codes = [code for code, _ in points]
    for code in trim.CODES:
        level = [1.0 if active == code else 0.0 for active in codes]
        lines.append(f"vsel{code} sel{code}_source 0 {steps(level, edge_us=CODE_EDGE_US, first_end_us=first_end_us)}")
        lines.append(f"rsel{code} sel{code}_source sel{code} 1k")
    lines += [
        "",
        "* nmos mirror load, which cannot pull vout below vss before the regulator wakes",
        f"iload_ref 0 load_gate {steps([load for _, load in points], 1e-6, first_end_us=first_end_us)}",
        "xload_ref load_gate load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40",
        "xload vout load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40",
        "",
        "xdut vin 0 dvdd vref ibias en bias_en run "
        + " ".join(f"sel{code}" for code in trim.CODES)
        + " ph1 ph2 filt vout pg_cmp vin_ok matlo_core",
        "",
        "* the monitor comes last, so it takes its mismatch after every device of the core",
        "xmonitor 0 0 0 0 sg13_hv_nmos w=1u l=1u",
        "",
    ]
    return lines, first_end_us


def deck(root, header, netlist, points, start=None):
    points = snake(points)
    lines, first_end_us = circuit(root, header, netlist, points, start)
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran 0.2u {first_end_us + SEGMENT_US * (len(points) - 1)}u",
    ]
    for index, (code, load_ua) in enumerate(points):
        end_us = first_end_us + SEGMENT_US * index
        lines.append(f"meas tran settled{index} avg v(vout) from={end_us - 1}u to={end_us}u")
        lines.append(f'echo "vout_code{code}_load{load_ua}ua = $&settled{index}"')
    lines += [f"let {trim.MONITOR_NAME} = @n.xmonitor.nsg13_hv_nmos[delvto]", f"print {trim.MONITOR_NAME}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wake_deck(root, header, netlist, raw):
    """The wake at the nominal code and no load, keeping only the settled end in an ascii raw file."""
    lines, _ = circuit(root, header, netlist, [(trim.NOMINAL_CODE, 0)], None)
    lines += [
        ".control",
        "set num_threads=1",
        "* the step limit is given, because a start time would shrink the default one",
        f"tran 0.2u {WAKE_END_US}u {WAKE_END_US - 0.4:g}u 0.2u",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ngspice can stall on the kit's pnpMPA with a time step too small, at a point that moves with
# the step limit, so a stalled run is repeated with the next limit before the sample fails
MAX_STEPS = ("", "50n", "20n", "100n")
STALL = "timestep too small"


def limited(text, max_step):
    """The deck with its transient's step limit set, keeping a start time where it has one."""

    def change(match):
        return f"tran {match[1]} {match[2]} {match[3] or 0} {max_step}"

    return re.sub(r"^tran (\S+) (\S+)(?: (\S+))?(?: \S+)?$", change, text, flags=re.M)


def run_ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=env, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    return result


def simulate(folder, name, text):
    for attempt, max_step in enumerate(MAX_STEPS):
        result = run_ngspice(folder, name, limited(text, max_step) if max_step else text)
        if STALL not in (result.stdout + result.stderr).lower():
            break
        print(f"{name}: stalled with step limit {max_step or 'default'}, attempt {attempt + 1}")
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    trim.check_log(result.stdout + "\n" + result.stderr)
    return result.stdout


# ngspice prints these where the operating point needed more than Newton's method from its guess
STEPPING = ("gmin stepping", "source stepping", "transient op")


def start_held(output, returncode):
    lowered = output.lower()
    return not returncode and STALL not in lowered and not any(phrase in lowered for phrase in STEPPING)


def started(folder, name, text):
    """The log of a run from a settled start, or None where its operating point needed stepping."""
    result = run_ngspice(folder, name, text)
    output = result.stdout + "\n" + result.stderr
    if not start_held(output, result.returncode):
        return None
    trim.check_log(output)
    return result.stdout


def digest(text, header, *paths):
    """A digest of a deck and of the files that it reads, apart from the folder it runs in."""
    result = hashlib.sha256(text.encode())
    for path in (header, *paths):
        lines = path.read_text().splitlines()

        # a header's first line names its corner and sample only
        if path == header and lines and lines[0].startswith("*"):
            lines = lines[1:]
        result.update("\n".join(lines).encode())
    return result.hexdigest()


def run_key(root, header, netlist, points, start=None):
    placeholder = None if start is None else pathlib.Path("start")
    text = deck(root, pathlib.Path("header"), pathlib.Path("netlist"), points, placeholder)
    paths = [header, netlist, root / "spice/matlo_core.spice"] + ([] if start is None else [start])
    return digest(text, *paths)


class SharedRuns:
    """Runs that several processes of the bench need, made once under a lock.

    A sample's seed sets its draw at every corner, so the typical run of sample k is the same
    deck at each corner, and a corner's settled state is the same for all its samples. The
    first process to need a run makes it, and the others read its text.
    """

    def __init__(self, store):
        self.store = store
        self.store.mkdir(exist_ok=True)

    def log(self, key, run):
        with open(self.store / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            kept = self.store / f"{key}.log"
            if kept.is_file():
                return kept.read_text(), True
            text = run()
            partial = self.store / f"{key}.partial"
            partial.write_text(text)
            partial.rename(kept)
            return text, False


def settled_state(root, folder, label, header, netlist, states):
    """Initial conditions of the core settled at the nominal point, at the header's corner without mismatch.

    Every sample's runs start from this state and settle to their own draw in the first segment,
    which spares each its own wake. A run whose operating point needs stepping wakes from zero
    instead.
    """
    nominal = folder / f"nominal_{label}.spice"
    nominal.write_text(nominal_header(header.read_text()))
    name = f"wake_{label}"

    def run():
        simulate(folder, name, wake_deck(root, nominal, netlist, f"{name}.raw"))
        point = nodeset.last_point((folder / f"{name}.raw").read_text())

        # held while the operating point is found, which Newton's method from a mere guess missed
        # for some samples
        return "\n".join(nodeset.initial_conditions(point)) + "\n"

    text = wake_deck(root, pathlib.Path("header"), pathlib.Path("netlist"), f"{name}.raw")
    lines, kept = states.log(digest(text, nominal, netlist, root / "spice/matlo_core.spice"), run)
    if kept:
        print(f"{name}: the corner's settled state was made for another sample, and is used")
    state = folder / f"state_{label}.spice"
    state.write_text(lines)
    return state


class Sample:
    def __init__(self, root, folder, header, netlist, start, shared=None):
        self.root, self.folder = root, folder
        self.header, self.netlist = header, netlist
        self.start = start
        self.shared = shared
        self.runs = 0
        self.monitor = None

    def measure(self, label, points):
        self.runs += 1
        name = f"{label}_{self.runs}"

        def run():
            log = started(self.folder, name, deck(self.root, self.header, self.netlist, points, self.start))
            if log is None:
                print(f"{name}: the operating point from the settled state needed stepping, so the run wakes from zero")
                log = simulate(self.folder, f"{name}_wake", deck(self.root, self.header, self.netlist, points))
            return log

        if self.shared is None:
            log = run()
        else:
            key = run_key(self.root, self.header, self.netlist, points, self.start)
            log, kept = self.shared.log(key, run)
            if kept:
                (self.folder / f"{name}.log").write_text(log)
                print(f"{name}: the same deck was run for another corner's sample, and its log is used")
        monitor = trim.parse_monitor(log)
        if self.monitor is None:
            self.monitor = monitor
        elif not math.isclose(monitor, self.monitor, rel_tol=1e-9, abs_tol=1e-15):
            raise BenchError(f"the mismatch draw moved between runs: delvto {self.monitor} then {monitor}")
        return trim.parse_points(log, points)


def errors_by_code(volts, codes):
    return {code: [trim.error_pct(volts[code, load]) for load in LOADS_UA] for code in codes}


def environment_path(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set")
    return pathlib.Path(os.environ[name])


def main():
    root = pathlib.Path.cwd()
    folder = environment_path("SIGNOFF_DIR")
    corner_header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    spiceinit = PDK_ROOT / PDK / "libs.tech/ngspice/.spiceinit"
    for path in (root / "spice/matlo_core.spice", corner_header, netlist, spiceinit):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    shutil.copy(spiceinit, folder / ".spiceinit")

    header = folder / "typical_header.spice"
    header.write_text(typical_header(corner_header.read_text(), typical_corner(root)))

    states = SharedRuns(folder.parent / "settled_states")
    typical_start = settled_state(root, folder, "typical", header, netlist, states)
    typical = Sample(root, folder, header, netlist, typical_start, SharedRuns(folder.parent / "typical_runs"))

    # codes are ranked by the mean error over the loads, which centres the load regulation on 1.2 V
    mean_errors, typical_volts = {}, {}
    while codes := trim.codes_to_run(mean_errors):
        volts = typical.measure("typical", [(code, load) for code in codes for load in LOADS_UA])
        typical_volts.update(volts)
        for code, errors in errors_by_code(volts, codes).items():
            mean_errors[code] = sum(errors) / len(errors)
    chosen = trim.best_code(mean_errors)

    codes = sorted({trim.NOMINAL_CODE, chosen})
    if corner_header.read_text() == header.read_text():
        # the corner is the typical corner with the same draw, whose points were run already
        print("corner run: the corner's header is the typical one, so its points are the typical runs'")
        volts, corner = typical_volts, typical
    else:
        corner_start = settled_state(root, folder, "corner", corner_header, netlist, states)
        corner = Sample(root, folder, corner_header, netlist, corner_start)
        volts = corner.measure("corner", [(code, load) for code in codes for load in LOADS_UA])
    errors = errors_by_code(volts, codes)
    if not math.isclose(typical.monitor, corner.monitor, rel_tol=1e-9, abs_tol=1e-15):
        raise BenchError(
            f"typical and corner runs drew different mismatch: delvto {typical.monitor} and {corner.monitor}"
        )

    for code in sorted(mean_errors):
        print(f"typical code {code}: mean error {mean_errors[code]:+.4f} %")
    print(f"monitor delvto, typical and corner runs: {typical.monitor * 1e3:.6f} mV and {corner.monitor * 1e3:.6f} mV")
    print(f"monitor_delvto_mv = {corner.monitor * 1e3:.6f}")
    print(f"trim_code = {chosen}")
    for error in errors[trim.NOMINAL_CODE]:
        print(f"untrimmed_err_pct = {error:.4f}")
    for error in errors[chosen]:
        print(f"vout_err_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
