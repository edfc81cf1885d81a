import numpy
import pytest

from matlo import noisefft

STEP = 2e-6


def write_record(path, value, step=STEP):
    time = numpy.arange(len(value)) * step
    numpy.savetxt(path, numpy.column_stack([time, value]))


def test_white_noise_gives_its_share_of_the_band():
    # white samples held for 2 us spread their power evenly to 250 kHz, 40% of it in the band
    generator = numpy.random.default_rng(7)
    value = generator.normal(0.0, 1e-3, 100_000)
    expected = 1e-3 * numpy.sqrt((100e3 - 10) / 250e3)
    assert noisefft.band_rms(STEP, value) == pytest.approx(expected, rel=0.03)


def test_tone_inside_counts_and_tone_outside_does_not():
    time = numpy.arange(100_000) * STEP
    inside = 2e-3 * numpy.sin(2 * numpy.pi * 1e3 * time)
    outside = 2e-3 * numpy.sin(2 * numpy.pi * 200e3 * time)
    assert noisefft.band_rms(STEP, inside) == pytest.approx(2e-3 / numpy.sqrt(2), rel=0.02)
    assert noisefft.band_rms(STEP, outside) < 1e-6


def test_drift_is_taken_out():
    ramp = numpy.linspace(1.19, 1.21, 100_000)
    assert noisefft.band_rms(STEP, ramp) < 1e-9


def test_main_scales_back(tmp_path, capsys):
    generator = numpy.random.default_rng(3)
    write_record(tmp_path / "vreff_record.txt", 0.5 + generator.normal(0.0, 1e-3, 20_000))
    (tmp_path / "run.log").write_text("noise_scale = 100\nfilter_c1_ff = 200\nfilter_c2_pf = 40\n")
    # a sample node that passes the reference flat to 1 kHz
    (tmp_path / "sample_noise.txt").write_text(" 0.1 1 0.1 1\n 1e3 1 1e3 1\n")
    noisefft.main(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vreff_transient_uvrms"]) == pytest.approx(1e3 * numpy.sqrt(0.4) / 100, rel=0.05)
    assert float(lines["record_ms"]) == pytest.approx(40, rel=1e-3)
    assert float(lines["vreff_estimate_uvrms"]) > float(lines["vreff_estimate_from_50hz_uvrms"]) > 0
    assert float(lines["vreff_transient_from_50hz_uvrms"]) < float(lines["vreff_transient_uvrms"])


def test_uneven_grid_fails(tmp_path):
    time = numpy.cumsum(numpy.full(2000, STEP))
    time[1000:] += 1e-7
    numpy.savetxt(tmp_path / "record.txt", numpy.column_stack([time, numpy.zeros(2000)]))
    with pytest.raises(noisefft.RecordError):
        noisefft.read_record(tmp_path / "record.txt")


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 2000, "0 1\n" * 10, "0 nan\n1e-6 1\n" * 1000])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(noisefft.RecordError):
        noisefft.read_record(tmp_path / "record.txt")


def test_missing_scale_fails(tmp_path):
    (tmp_path / "run.log").write_text("no scale here\n")
    with pytest.raises(noisefft.RecordError):
        noisefft.read_scale(tmp_path / "run.log")
