"""Band noise of a transient record, for the transient check of the reference filter's estimate."""
import os
import pathlib
import re
import sys

import numpy

from matlo import refnoise

BAND_HZ = (10.0, 100e3)

# a 200 ms record holds few periodogram bins near 10 Hz, where the filter's far larger power below
# 10 Hz leaks in through the window, so the comparison is also made from 50 Hz up
UPPER_BAND_HZ = (50.0, 100e3)
SCALE_LINE = re.compile(r"^noise_scale\s*=\s*(\S+)\s*$", re.MULTILINE)


class RecordError(ValueError):
    pass


def read_record(path):
    if not pathlib.Path(path).read_text().strip():
        raise RecordError(f"{path}: empty")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 1000:
        raise RecordError(f"{path}: expected two columns and at least 1000 points, found {data.shape}")
    if not numpy.all(numpy.isfinite(data)):
        raise RecordError(f"{path}: value not finite")
    time, value = data[:, 0], data[:, 1]
    steps = numpy.diff(time)
    if steps.min() <= 0 or steps.max() - steps.min() > 1e-6 * steps.mean():
        raise RecordError(f"{path}: the time grid is not uniform")
    return steps.mean(), value


def band_rms(step, value, band=BAND_HZ):
    """RMS within the band, from a Hann-windowed periodogram of the detrended record."""
    count = len(value)
    index = numpy.arange(count)
    detrended = value - numpy.polyval(numpy.polyfit(index, value, 1), index)
    window = numpy.hanning(count)
    spectrum = numpy.fft.rfft(detrended * window)
    density = 2 * numpy.abs(spectrum) ** 2 * step / numpy.sum(window ** 2)
    frequency = numpy.fft.rfftfreq(count, step)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise RecordError("the record is too short or too coarse for the band")
    return float(numpy.sqrt(numpy.sum(density[inside]) / (count * step)))


def read_scale(path):
    match = SCALE_LINE.search(pathlib.Path(path).read_text())
    if not match:
        raise RecordError(f"{path}: no noise_scale")
    scale = float(match.group(1))
    if scale <= 0:
        raise RecordError(f"{path}: noise_scale must be positive")
    return scale


def main(folder):
    folder = pathlib.Path(folder)
    step, value = read_record(folder / "vreff_record.txt")
    scale = read_scale(folder / "run.log")
    capacitors = refnoise.read_figures(folder / "run.log", ("filter_c1_ff", "filter_c2_pf"))
    sample = refnoise.read_spectrum(folder / "sample_noise.txt")
    c1, c2 = capacitors["filter_c1_ff"] * 1e-15, capacitors["filter_c2_pf"] * 1e-12
    for label, band in (("", BAND_HZ), ("_from_50hz", UPPER_BAND_HZ)):
        estimated = refnoise.reference_at_vreff(sample, c1, c2, band)
        print(f"vreff_transient{label}_uvrms = {band_rms(step, value, band) / scale * 1e6:.6g}")
        print(f"vreff_estimate{label}_uvrms = {estimated * 1e6:.6g}")
    print(f"record_ms = {len(value) * step * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (RecordError, refnoise.NoiseError, OSError, ValueError) as error:
        sys.exit(f"noisefft: {error}")
