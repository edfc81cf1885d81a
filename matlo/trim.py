import math
import re

NOMINAL_VOLTS = 1.2
NOMINAL_CODE = 4
CODES = range(8)
STEP_PCT = 1.0

POINT_LINE = re.compile(r"vout_code(\d+)_load(\d+)ua\s*=\s*(\S+)")
MONITOR_NAME = "monitor_delvto"

# phrases that ngspice prints when a run or an analysis has gone wrong
FAILURE_PHRASES = (
    "simulation(s) aborted",
    "simulation interrupted",
    "doanalyses",
    "solution failed",
    "no such vector",
    "could not find",
    "unknown subckt",
    "fatal",
)


class SimulationOutputError(ValueError):
    pass


def target_volts(code):
    return NOMINAL_VOLTS * (1 + (code - NOMINAL_CODE) * STEP_PCT / 100)


def error_pct(vout):
    return (vout / NOMINAL_VOLTS - 1) * 100


def _finite(value, what):
    if not math.isfinite(value):
        raise ValueError(f"{what} is not a finite number: {value}")
    return value


def predict_code(nominal_error_pct):
    _finite(nominal_error_pct, "error at the nominal code")
    steps = math.floor(abs(nominal_error_pct) / STEP_PCT + 0.5)
    code = NOMINAL_CODE - int(math.copysign(steps, nominal_error_pct))
    return min(max(code, CODES[0]), CODES[-1])


def best_code(errors):
    if not errors:
        raise ValueError("no code has been measured")
    for code, error in errors.items():
        if code not in CODES:
            raise ValueError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
        _finite(error, f"error at code {code}")

    # ties go to the code nearer the nominal one
    return min(errors, key=lambda code: (abs(errors[code]), abs(code - NOMINAL_CODE), code))


def codes_to_run(errors):
    """Codes still to simulate, empty once the best code's neighbours are known.

    The first batch is the nominal code with both neighbours, which settles most samples in
    one run. Where the best code lies at the edge of what was run, the search goes on around
    the code that the nominal error predicts, or else around the best code.
    """
    if not errors:
        return [code for code in (NOMINAL_CODE - 1, NOMINAL_CODE, NOMINAL_CODE + 1) if code in CODES]
    centre = best_code(errors)
    if NOMINAL_CODE in errors:
        predicted = predict_code(errors[NOMINAL_CODE])
        if predicted not in errors:
            centre = predicted
    return [code for code in (centre - 1, centre, centre + 1) if code in CODES and code not in errors]


def check_log(text):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(phrase in lowered for phrase in FAILURE_PHRASES):
            raise SimulationOutputError(f"ngspice reported a failure: {line.strip()}")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SimulationOutputError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationOutputError(f"{what} is not finite: {text!r}")
    return value


def parse_points(text, expected):
    """Output voltages by (code, load in uA) from the printed vout_code*_load*ua lines."""
    if not text.strip():
        raise SimulationOutputError("the ngspice output is empty")
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("vout_code"):
            continue
        match = POINT_LINE.fullmatch(stripped)
        if not match:
            raise SimulationOutputError(f"garbled operating point line: {stripped!r}")
        point = (int(match.group(1)), int(match.group(2)))
        if point in found:
            raise SimulationOutputError(f"operating point {point} printed twice")
        found[point] = _number(match.group(3), f"vout at code {point[0]}, {point[1]} uA")

    missing = [point for point in expected if point not in found]
    if missing:
        raise SimulationOutputError(f"no output for operating points {missing}")
    extra = sorted(set(found) - set(expected))
    if extra:
        raise SimulationOutputError(f"output for operating points that were not run: {extra}")
    return found


def parse_monitor(text):
    """The monitor device's mismatch, printed after every operating point and equal in all."""
    values = []
    for line in text.splitlines():
        name, sign, value = line.strip().partition("=")
        if name.strip() == MONITOR_NAME:
            if not sign:
                raise SimulationOutputError(f"garbled monitor line: {line.strip()!r}")
            values.append(_number(value.strip(), MONITOR_NAME))
    if not values:
        raise SimulationOutputError(f"no {MONITOR_NAME} line")
    if any(value != values[0] for value in values):
        raise SimulationOutputError(f"{MONITOR_NAME} changed within one run: {values}")
    return values[0]
