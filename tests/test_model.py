import math
import pathlib

import pytest

from matlo import model

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# printed values

def test_values_known():
    values = model.parse_values(case("model_values.log"), ("ipass_op", "gm2", "cgs"))
    assert values == {"ipass_op": pytest.approx(1.0113244476e-3), "gm2": pytest.approx(1.058198719e-2),
                      "cgs": pytest.approx(1.9111e-12)}


def test_values_missing():
    with pytest.raises(model.ModelError, match="no value for gds2"):
        model.parse_values(case("model_values.log"), ("gm2", "gds2"))


def test_values_garbled():
    with pytest.raises(model.ModelError, match="gm2 is not a number"):
        model.parse_values(case("model_values_garbled.log"), ("ipass_op", "gm2"))


def test_values_twice():
    with pytest.raises(model.ModelError, match="printed twice"):
        model.parse_values("gm2 = 1e-3\ngm2 = 2e-3\n", ("gm2",))


def test_failure_in_log():
    with pytest.raises(model.ModelError, match="Timestep too small"):
        model.check_log("Note: ok\ndoAnalyses: TRAN:  Timestep too small; trouble with q1\n")
    model.check_log("Warning: Dynamic gmin stepping failed\nNote: Simulation executed\n")


# records

def test_psrr_known():
    record = model.read_table(case("model_ac.txt"), ("frequency", "gain_db"))
    # 1 kHz lies halfway in log f between -42 and -38 dB
    assert model.psrr_db(record["frequency"], record["gain_db"]) == pytest.approx(40.0, abs=1e-6)


def test_psrr_outside_record():
    with pytest.raises(model.ModelError, match="outside the record"):
        model.psrr_db([100.0, 500.0], [-60.0, -50.0])


@pytest.mark.parametrize("name", ["model_ac_garbled.txt", "model_ac_short_row.txt", "model_values.log"])
def test_table_garbled(name):
    with pytest.raises(model.ModelError):
        model.read_table(case(name), ("frequency", "gain_db"))


def test_table_empty():
    with pytest.raises(model.ModelError, match="empty"):
        model.read_table("\n", ("frequency",))


def test_droop_known():
    record = model.read_table(case("model_step.txt"), ("time", "vout_model"))
    assert model.droop_mv(record["time"], record["vout_model"]) == pytest.approx(100.0, abs=1e-6)


def test_droop_deepest_dip_either_order():
    times = [0, 59e-6, 60e-6, 65e-6, 70e-6, 80e-6, 100e-6]
    first_deeper = [1.2, 1.2, 1.2, 1.05, 1.15, 1.1, 1.19]
    second_deeper = [1.2, 1.2, 1.2, 1.1, 1.15, 1.05, 1.19]
    assert model.droop_mv(times, first_deeper) == pytest.approx(150.0)
    assert model.droop_mv(times, second_deeper) == pytest.approx(150.0)


def test_droop_record_too_short():
    record = model.read_table(case("model_step_short.txt"), ("time", "vout_model"))
    with pytest.raises(model.ModelError, match="step window"):
        model.droop_mv(record["time"], record["vout_model"])


def test_average_trapezoid():
    assert model.average([0.0, 1.0, 2.0], [0.0, 2.0, 2.0], 0.5, 1.5) == pytest.approx(1.75)


# parameters from sweeps

def test_ekv_fit_recovers_the_device():
    ispec, vth, nvt = 150e-6, 0.58, 0.034
    vsg = [0.3 + 0.005 * k for k in range(200)]
    current = [model.ekv_current(v, ispec, vth, nvt) for v in vsg]
    vsg_op = 1.05
    step = 1e-6
    gm = (model.ekv_current(vsg_op + step, ispec, vth, nvt) - model.ekv_current(vsg_op - step, ispec, vth, nvt)) / (2 * step)
    fit = model.fit_ekv(vsg, current, (model.ekv_current(vsg_op, ispec, vth, nvt), gm, vsg_op))
    assert fit["ispec"] == pytest.approx(ispec, rel=1e-3)
    assert fit["vth"] == pytest.approx(vth, abs=1e-4)
    assert fit["nvt"] == pytest.approx(nvt, rel=1e-3)
    assert fit["fit_error"] < 1e-4


def test_ekv_fit_needs_points():
    with pytest.raises(model.ModelError, match="points of the sweep"):
        model.fit_ekv([1.0, 1.1], [1e-3, 2e-3], (1e-3, 1e-2, 1.0))


def test_early_slope_either_order():
    assert model.early_slope((1e-4, 5.0), (1e-3, 5.0 * math.sqrt(10))) == pytest.approx(0.5)
    assert model.early_slope((1e-3, 5.0 * math.sqrt(10)), (1e-4, 5.0)) == pytest.approx(0.5)
    assert model.early_slope((1e-4, 10.0), (1e-3, 5.0)) == pytest.approx(math.log10(0.5))


def test_early_slope_garbled():
    with pytest.raises(model.ModelError):
        model.early_slope((1e-4, -5.0), (1e-3, 5.0))


def ota_sweep(offset, source, sink, gm):
    vd = [-0.3 + 0.001 * k for k in range(601)]
    current = []
    for v in vd:
        x = gm * (v - offset)
        current.append(source * math.tanh(x / source) if x > 0 else sink * math.tanh(x / sink))
    return vd, current


def test_ota_known():
    vd, current = ota_sweep(0.002, 6e-6, 5e-6, 50e-6)
    found = model.ota_large_signal(vd, current)
    assert found["vos"] == pytest.approx(0.002, abs=1e-6)
    assert found["gm_dc"] == pytest.approx(50e-6, rel=1e-3)

    # the largest currents of the sweep, at its ends
    assert found["isource"] == pytest.approx(6e-6 * math.tanh(50e-6 * 0.298 / 6e-6))
    assert found["isink"] == pytest.approx(5e-6 * math.tanh(50e-6 * 0.302 / 5e-6))


def test_ota_either_order():
    vd, current = ota_sweep(-0.003, 5e-6, 6e-6, 40e-6)
    forward = model.ota_large_signal(vd, current)
    backward = model.ota_large_signal(vd[::-1], current[::-1])
    assert backward == pytest.approx(forward)
    assert forward["isource"] == pytest.approx(5e-6 * math.tanh(40e-6 * 0.303 / 5e-6))
    assert forward["isink"] == pytest.approx(6e-6 * math.tanh(40e-6 * 0.297 / 6e-6))


def test_ota_inverted():
    vd, current = ota_sweep(0.0, 6e-6, 5e-6, 50e-6)
    with pytest.raises(model.ModelError, match="falls with its input"):
        model.ota_large_signal(vd, [-value for value in current])


def test_ota_never_crosses():
    vd, current = ota_sweep(0.0, 6e-6, 5e-6, 50e-6)
    with pytest.raises(model.ModelError, match="never reaches"):
        model.ota_large_signal(vd, [value + 1e-5 for value in current])


def test_rising_part():
    assert model.rising_part([1e-9, 2e-7, 1e-6, 2e-6, 3e-6], 1e-6) == [2, 3, 4]
    with pytest.raises(model.ModelError, match="does not rise"):
        model.rising_part([1e-9, 2e-6, 1.5e-6, 3e-6], 1e-6)


# decks

def test_transistor_deck():
    deck = "title\n.include $ROOT/benches/include/core.inc\nvin vin 0 dc {vdd} ac 1\n.control\nop\n.endc\n.end\n"
    text = model.transistor_deck(pathlib.Path("/project"), "/run/header.spice", "/run/cells.spice", deck, 1.5, 1.08)
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert "core.inc" not in text
    assert text.rstrip().endswith(".param vdd=1.5\n.param dvdd=1.08\n.param iload=0.001\n.end")


def test_transistor_deck_without_core():
    with pytest.raises(model.ModelError, match="core.inc"):
        model.transistor_deck(pathlib.Path("/project"), "h", "n", "title\n.end\n", 1.8, 1.2)


def test_model_card_missing_parameter():
    parameters = {name: 1.0 for name in model.MODEL_PARAMETERS if name != "cc"}
    with pytest.raises(model.ModelError, match="cc"):
        model.model_card(parameters)


def test_step_source_from_loadstep():
    deck = (pathlib.Path(__file__).parent.parent / "benches/loadstep.sp").read_text()
    assert model.step_source(deck).startswith("pwl(0 0.1m 60u 0.1m 61u 1m")
    assert model.transient_line(deck) == ("0.2u", "270u", "0", "0.2u")


# ngspice runs

def test_failed_run_raises(tmp_path, fake_ngspice):
    fake_ngspice("Error: no convergence", 1)
    with pytest.raises(model.ModelError, match="exited with 1"):
        model.simulate(tmp_path / "run", "pass_ac.sp", "title\n.end\n")


def test_run_has_no_wall_clock_limit(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("gm2 = 1e-3", 0)
    calls = []
    run = model.subprocess.run

    def recorded(*args, **options):
        calls.append(options)
        return run(*args, **options)

    monkeypatch.setattr(model.subprocess, "run", recorded)
    log, _ = model.simulate(tmp_path / "run", "pass_ac.sp", "title\n.end\n")
    assert "gm2 = 1e-3" in log
    assert calls and all("timeout" not in options for options in calls)
