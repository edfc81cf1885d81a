"""Output noise with the reference filter running, estimated from the noise bench's .noise runs.

ngspice has no periodic noise analysis, so the clocked filter's share is estimated. Each fs period
S1 samples node X, whose total noise comes from .noise with S1 closed, and S2's own sample adds
kT/C1. The samples reach VREFF through the filter's first-order recursion and are held for a
period, and the regulator's .noise with the bypass closed gives the transfer from the reference to
VOUT. The regulator's own noise, bypass and all, is added in power, which counts the closed
bypass's noise although the running filter has none.
"""
import bisect
import math
import os
import pathlib
import re
import sys

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 1.25e3
BAND_HZ = (10.0, 100e3)
GRID_HZ = 1.0
REFERENCE_DENSITY = 1e-6

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """Frequency, output and input-referred density from wrdata's four columns."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4:
            raise NoiseError(f"{path}:{number}: expected four columns, found {len(words)}")
        try:
            frequency, output, _, referred = (float(word) for word in words)
        except ValueError:
            raise NoiseError(f"{path}:{number}: unreadable number") from None
        if not all(math.isfinite(value) for value in (frequency, output, referred)):
            raise NoiseError(f"{path}:{number}: value not finite")
        if frequency <= 0 or output < 0 or referred <= 0:
            raise NoiseError(f"{path}:{number}: frequency or density out of range")
        rows.append((frequency, output, referred))
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise NoiseError(f"{path}: frequencies do not rise")
    return rows


def read_figures(path, names):
    """Named values of the deck's own lines in its log."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: unreadable value of {match.group(1)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path}: no value of {', '.join(missing)}")
    return found


def integrate_log(rows, column, low, high):
    """Integral of a density squared over a log-spaced spectrum, trapezoids in log frequency."""
    total = 0.0
    for (f1, *values1), (f2, *values2) in zip(rows, rows[1:]):
        if f2 <= low or f1 >= high:
            continue
        a, b = max(f1, low), min(f2, high)
        s1, s2 = values1[column] ** 2, values2[column] ** 2
        slope = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else 0.0
        sa = s1 * (a / f1) ** slope
        total += power_law_area(sa, a, b, slope)
    return total


def power_law_area(start, low, high, slope):
    if abs(slope + 1) < 1e-9:
        return start * low * math.log(high / low)
    return start * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)


def gain_at(rows, frequency):
    """Transfer from the input source, output over input-referred density, log-interpolated."""
    index = bisect.bisect_left(rows, (frequency,))
    if index == 0:
        return rows[0][1] / rows[0][2]
    if index == len(rows):
        return rows[-1][1] / rows[-1][2]
    (f1, out1, in1), (f2, out2, in2) = rows[index - 1], rows[index]
    share = math.log(frequency / f1) / math.log(f2 / f1)
    return math.exp((1 - share) * math.log(out1 / in1) + share * math.log(out2 / in2))


def held_shape(frequency, share):
    """|H|^2 sinc^2 of the recursion VREFF += share (X - VREFF), held for one period."""
    angle = 2 * math.pi * frequency / SAMPLE_RATE
    recursion = share ** 2 / (1 + (1 - share) ** 2 - 2 * (1 - share) * math.cos(angle))
    half = math.pi * frequency / SAMPLE_RATE
    hold = (math.sin(half) / half) ** 2
    return recursion * hold


def filter_noise(loop, sample_variance, share, band=None):
    """Mean square at VOUT, within the band, of the samples' noise through filter and loop."""
    low, high = band or BAND_HZ
    steps = int(round((high - low) / GRID_HZ))
    total = 0.0
    for index in range(steps):
        frequency = low + (index + 0.5) * GRID_HZ
        density = 2 * sample_variance / SAMPLE_RATE * held_shape(frequency, share)
        total += gain_at(loop, frequency) ** 2 * density * GRID_HZ
    return total


def reference_variance(sample):
    """Variance at X of the reference's white density, through its transfer with S1 closed."""
    gain = [(frequency, output / referred, 1.0) for frequency, output, referred in sample]
    return REFERENCE_DENSITY ** 2 * integrate_log(gain, 0, sample[0][0], sample[-1][0])


def reference_at_vreff(sample, c1, c2, band=None):
    """Band rms at VREFF of the reference's noise, through the samples alone."""
    if c1 <= 0 or c2 <= 0:
        raise NoiseError("capacitances must be positive")
    low, high = band or BAND_HZ
    unity = [(low / 2, 1.0, 1.0), (high * 2, 1.0, 1.0)]
    return math.sqrt(filter_noise(unity, reference_variance(sample), c1 / (c1 + c2), (low, high)))


def estimate(loop, sample, c1, c2, kelvin):
    """VOUT noise in Vrms: with a noiseless reference, and with the reference's white density."""
    if c1 <= 0 or c2 <= 0 or kelvin <= 0:
        raise NoiseError("capacitances and temperature must be positive")
    share = c1 / (c1 + c2)
    loop_power = integrate_log(loop, 0, *BAND_HZ)
    sampled = integrate_log(sample, 0, sample[0][0], sample[-1][0])
    switch = BOLTZMANN * kelvin / c1
    reference = reference_variance(sample)
    # the filter and loop are linear in the samples' variance, so one pass serves both references
    per_variance = filter_noise(loop, 1.0, share)
    quiet = per_variance * (sampled + switch)
    noisy = per_variance * (sampled + switch + reference)
    corner = SAMPLE_RATE * share / (2 * math.pi)
    return {
        "vout_uvrms": math.sqrt(loop_power + quiet) * 1e6,
        "vout_refnoise_uvrms": math.sqrt(loop_power + noisy) * 1e6,
        "filter_uvrms": math.sqrt(quiet) * 1e6,
        "filter_corner_est_hz": corner,
    }


def main(folder):
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "run.log", ("filter_c1_ff", "filter_c2_pf"))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    result = estimate(read_spectrum(folder / "loop_noise.txt"), read_spectrum(folder / "sample_noise.txt"),
                      figures["filter_c1_ff"] * 1e-15, figures["filter_c2_pf"] * 1e-12, kelvin)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (NoiseError, OSError, KeyError, ValueError) as error:
        sys.exit(f"refnoise: {error}")
