import math

import pytest

from matlo import refnoise

FREQUENCIES = (0.1, 1, 10, 100, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10)


def white(total, bandwidth, gain=1.0):
    """A flat density that holds the total from 0.1 Hz to the bandwidth."""
    density = total / math.sqrt(bandwidth - 0.1)
    points = [frequency for frequency in FREQUENCIES if frequency < bandwidth] + [bandwidth]
    return [(frequency, density, density / gain) for frequency in points]


def write_spectrum(path, rows):
    path.write_text("".join(f" {f:.6e} {out:.6e} {f:.6e} {ref:.6e}\n" for f, out, ref in rows))


def test_white_spectrum_integrates_exactly():
    rows = white(40e-6, 1e5)
    assert refnoise.integrate_log(rows, 0, 0.1, 1e5) == pytest.approx((40e-6) ** 2, rel=1e-9)


def test_falling_spectrum_integrates_exactly():
    # 1/f power from 10 Hz to 100 kHz is ln(1e4) times its density at 1 Hz
    rows = [(f, math.sqrt(1e-12 / f), 1.0) for f in FREQUENCIES]
    assert refnoise.integrate_log(rows, 0, 10, 1e5) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


def test_gain_is_output_over_referred():
    rows = white(40e-6, 1e5, gain=2.4)
    assert refnoise.gain_at(rows, 1234.5) == pytest.approx(2.4)


def test_filter_noise_matches_a_first_order_low_pass(monkeypatch):
    # far below fs the recursion is a low-pass at share fs / (2 pi), and holding changes little
    monkeypatch.setattr(refnoise, "BAND_HZ", (10.0, 100.0))
    monkeypatch.setattr(refnoise, "GRID_HZ", 0.01)
    variance, share = (150e-6) ** 2, 0.005
    corner = share * refnoise.SAMPLE_RATE / (2 * math.pi)
    expected = 2 * variance / refnoise.SAMPLE_RATE * corner * (math.atan(100 / corner) - math.atan(10 / corner))
    measured = refnoise.filter_noise(white(1.0, 1e3), variance, share)
    assert measured == pytest.approx(expected, rel=0.02)


def test_estimate_adds_the_reference_and_scales_with_the_loop():
    loop = white(40e-6, 1e5 - 10, gain=2.4)
    sample = white(150e-6, 1e6)
    result = refnoise.estimate(loop, sample, 0.2e-12, 40e-12, 300.0)
    assert result["vout_uvrms"] > 40.0
    assert result["vout_refnoise_uvrms"] > result["vout_uvrms"]
    assert result["filter_corner_est_hz"] == pytest.approx(1.25e3 * 0.2 / 40.2 / (2 * math.pi))

    doubled = refnoise.estimate([(f, 2 * out, ref) for f, out, ref in loop], sample, 0.2e-12, 40e-12, 300.0)
    assert doubled["filter_uvrms"] == pytest.approx(2 * result["filter_uvrms"], rel=1e-6)


def test_capacitors_in_either_order_differ():
    loop = white(40e-6, 1e5, gain=2.4)
    sample = white(150e-6, 1e6)
    small = refnoise.estimate(loop, sample, 0.2e-12, 40e-12, 300.0)
    large = refnoise.estimate(loop, sample, 40e-12, 0.2e-12, 300.0)
    assert large["filter_uvrms"] > 10 * small["filter_uvrms"]


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_spectrum(tmp_path / "loop_noise.txt", white(40e-6, 1e5, gain=2.4))
    write_spectrum(tmp_path / "sample_noise.txt", white(150e-6, 1e6))
    (tmp_path / "run.log").write_text("filter_c1_ff = 203.1\nfilter_c2_pf = 40.5\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    refnoise.main(tmp_path)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["vout_uvrms", "vout_refnoise_uvrms", "filter_uvrms", "filter_corner_est_hz"]


@pytest.mark.parametrize("text", [
    "",
    " 1 2 3\n 2 3 4\n",
    " 1 2 1 2\n 2 nan 2 2\n",
    " 1 2 1 2\n 1 2 1 2\n",
    " 1 2 1 2\n 2 x 2 2\n",
    " 1 2 1 0\n 2 2 2 2\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(refnoise.NoiseError):
        refnoise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        refnoise.read_spectrum(tmp_path / "absent.txt")


def test_missing_capacitor_fails(tmp_path):
    (tmp_path / "run.log").write_text("filter_c1_ff = 203.1\n")
    with pytest.raises(refnoise.NoiseError):
        refnoise.read_figures(tmp_path / "run.log", ("filter_c1_ff", "filter_c2_pf"))


def test_nonpositive_capacitor_fails():
    rows = white(40e-6, 1e5)
    with pytest.raises(refnoise.NoiseError):
        refnoise.estimate(rows, rows, 0.0, 40e-12, 300.0)


def test_reference_at_vreff_scales_with_the_sampled_band():
    narrow = refnoise.reference_at_vreff([(0.1, 1.0, 1.0), (1e3, 1.0, 1.0)], 0.2e-12, 40e-12)
    wide = refnoise.reference_at_vreff([(0.1, 1.0, 1.0), (4e3, 1.0, 1.0)], 0.2e-12, 40e-12)
    assert wide == pytest.approx(2 * narrow, rel=1e-3)
