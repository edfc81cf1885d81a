import math
import pathlib

import pytest

from matlo import accuracy, trim

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
POINTS_5_6 = [(5, 0), (5, 2000), (6, 0), (6, 2000)]


def sample_error(offset_pct, code):
    vout = trim.NOMINAL_VOLTS * (1 + offset_pct / 100) * (1 + (code - trim.NOMINAL_CODE) / 100)
    return trim.error_pct(vout)


def search(offset_pct):
    errors, batches = {}, []
    while codes := trim.codes_to_run(errors):
        batches.append(codes)
        errors.update({code: sample_error(offset_pct, code) for code in codes})
    return trim.best_code(errors), batches


# code steps and errors

def test_code_targets():
    assert trim.target_volts(0) == pytest.approx(1.152)
    assert trim.target_volts(4) == pytest.approx(1.2)
    assert trim.target_volts(7) == pytest.approx(1.236)


def test_error_sign():
    assert trim.error_pct(1.2276) == pytest.approx(2.3)
    assert trim.error_pct(1.1808) == pytest.approx(-1.6)


# known answers

@pytest.mark.parametrize(
    "offset_pct, predicted, window",
    [(2.3, 2, [1, 2, 3]), (-1.6, 6, [5, 6, 7]), (0.4, 4, [3, 5]), (-0.6, 5, [5, 6]), (3.5, 0, [0, 1]), (-6.0, 7, [6, 7])],
)
def test_prediction(offset_pct, predicted, window):
    assert trim.predict_code(offset_pct) == predicted
    assert trim.codes_to_run({4: offset_pct}) == window


def test_high_sample_picks_code_2():
    # 1.023 x (0.97, 0.98, 0.99) gives -0.769 %, +0.254 % and +1.277 %
    assert sample_error(2.3, 1) == pytest.approx(-0.7690)
    assert sample_error(2.3, 2) == pytest.approx(0.2540)
    assert sample_error(2.3, 3) == pytest.approx(1.2770)
    assert search(2.3) == (2, [[3, 4, 5], [1, 2]])


def test_low_sample_picks_code_6():
    # 0.984 x (1.01, 1.02, 1.03) gives -0.616 %, +0.368 % and +1.352 %
    assert sample_error(-1.6, 5) == pytest.approx(-0.6160)
    assert sample_error(-1.6, 6) == pytest.approx(0.3680)
    assert sample_error(-1.6, 7) == pytest.approx(1.3520)
    assert search(-1.6) == (6, [[3, 4, 5], [6, 7]])


def test_small_error_takes_one_batch():
    assert search(0.3) == (4, [[3, 4, 5]])
    assert search(-0.45) == (4, [[3, 4, 5]])


def test_search_walks_past_a_short_step():
    # steps of 0.6 % put the best code beyond the predicted window
    errors = {code: 2.3 + 0.6 * (code - 4) for code in trim.CODES}
    measured = {}
    while codes := trim.codes_to_run(measured):
        measured.update({code: errors[code] for code in codes})
    assert trim.best_code(measured) == 0
    assert sorted(measured) == [0, 1, 2, 3, 4, 5]


# the choice follows the value

@pytest.mark.parametrize(
    "errors, best",
    [
        ({3: 0.2, 4: -0.9}, 3),
        ({3: -0.9, 4: 0.2}, 4),
        ({4: -0.9, 3: 0.2}, 3),
        ({5: -0.3, 6: 0.4}, 5),
        ({5: 0.4, 6: -0.3}, 6),
        ({1: 1.1, 2: 0.1, 3: -0.8}, 2),
        ({1: -0.05, 2: 0.9, 3: 1.9}, 1),
        ({1: 1.9, 2: 0.9, 3: -0.05}, 3),
        ({4: 0.5, 5: -0.5}, 4),
    ],
)
def test_best_code(errors, best):
    assert trim.best_code(errors) == best


@pytest.mark.parametrize("errors", [{}, {3: math.nan, 4: 0.1}, {8: 0.1}])
def test_best_code_rejects(errors):
    with pytest.raises(ValueError):
        trim.best_code(errors)


def test_prediction_rejects_nan():
    with pytest.raises(ValueError):
        trim.predict_code(math.nan)


# simulator output

def test_recorded_log():
    text = (CASES / "op_codes_5_6.log").read_text()
    trim.check_log(text)
    volts = trim.parse_points(text, POINTS_5_6)
    assert volts == {
        (5, 0): 1.2027807077,
        (5, 2000): 1.1967019141,
        (6, 0): 1.2163261233,
        (6, 2000): 1.2101772957,
    }
    assert trim.parse_monitor(text) == 1.2843996953e-02


def test_point_not_run():
    text = (CASES / "op_codes_5_6.log").read_text()
    with pytest.raises(trim.SimulationOutputError):
        trim.parse_points(text, POINTS_5_6[:3])


@pytest.mark.parametrize(
    "case", ["op_empty.log", "op_missing_point.log", "op_nan.log", "op_text.log", "op_no_value.log", "op_aborted.log"]
)
def test_bad_points(case):
    with pytest.raises(trim.SimulationOutputError):
        trim.parse_points((CASES / case).read_text(), POINTS_5_6)


@pytest.mark.parametrize("case", ["op_empty.log", "op_no_monitor.log", "op_monitor_moved.log"])
def test_bad_monitor(case):
    with pytest.raises(trim.SimulationOutputError):
        trim.parse_monitor((CASES / case).read_text())


@pytest.mark.parametrize("case", ["op_aborted.log", "op_aborted.err"])
def test_aborted_run(case):
    with pytest.raises(trim.SimulationOutputError):
        trim.check_log((CASES / case).read_text())


# typical header

def test_typical_header():
    corner = accuracy.typical_corner(ROOT)
    assert corner == {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"dvdd": 1.2}}
    header = accuracy.typical_header((CASES / "header_ss_cold.spice").read_text(), corner)
    assert header == (CASES / "header_ss_cold_typical.spice").read_text()


@pytest.mark.parametrize(
    "change",
    [
        (".option seed=1", "* no seed"),
        (".param dvdd=1.08", ".param vddio=3.3"),
        ("mos_ss_mismatch", "mos_ss_stat"),
        ("res_wcs_mismatch", "rfmos_wcs"),
    ],
)
def test_typical_header_rejects(change):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"dvdd": 1.2}}
    header = (CASES / "header_ss_cold.spice").read_text().replace(*change)
    with pytest.raises(accuracy.BenchError):
        accuracy.typical_header(header, corner)


# deck

def pwl_at(line, time_us):
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    pairs = [(float(words[k].rstrip("u")), float(words[k + 1])) for k in range(0, len(words), 2)]
    value = pairs[0][1]
    for at, level in pairs:
        if at <= time_us:
            value = level
    return value


def test_deck_sets_each_point():
    points = [(4, 0), (4, 2000), (2, 0), (2, 2000), (7, 2000)]
    text = accuracy.deck(ROOT, pathlib.Path("header.spice"), pathlib.Path("cells.spice"), points)
    netlist, control = text.split(".control", 1)
    sources = {line.split()[0]: line for line in netlist.splitlines() if "pwl(" in line}

    seen = []
    for line in control.splitlines():
        words = line.split()
        if words[:2] == ["meas", "tran"]:
            start_us = float(words[5].split("=")[1].rstrip("u"))
            end_us = float(words[6].split("=")[1].rstrip("u"))
            middle = (start_us + end_us) / 2
            active = [code for code in range(8) if pwl_at(sources[f"vsel{code}"], middle) == 1.0]
            load_ua = pwl_at(sources["iload_ref"], middle) * 1e6
            assert len(active) == 1
            assert pwl_at(sources["iload_ref"], start_us - 5) * 1e6 == pytest.approx(load_ua)
            seen.append((active[0], round(load_ua)))
    assert sorted(seen) == sorted(points)
    assert len(seen) == len(points)
    assert text.index("xdut ") < text.index("xmonitor ")


def test_sources_have_vertices_only_where_the_level_changes():
    assert accuracy.steps([0.0, 0.0, 2000.0, 2000.0], 1e-6) == "pwl(0u 0 60u 0 61u 0.002)"
    assert accuracy.steps([1.0, 0.0, 0.0], edge_us=accuracy.CODE_EDGE_US) == "pwl(0u 1 45u 1 45.005u 0)"
    assert accuracy.steps([1.0, 1.0]) == "pwl(0u 1)"


# typical runs kept across corners

def write_inputs(folder, header_text):
    folder.mkdir()
    header = folder / "typical_header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text("* cells\n")
    return header, netlist


def test_run_key_ignores_the_sample_label(tmp_path):
    points = [(4, 0), (4, 2000)]
    body = ".lib models mos_tt_mismatch\n.option seed=3\n.temp 27\n"
    first = accuracy.run_key(ROOT, *write_inputs(tmp_path / "a", "* tt sample 3\n" + body), points)
    second = accuracy.run_key(ROOT, *write_inputs(tmp_path / "b", "* ss_hot sample 3\n" + body), points)
    assert first == second


@pytest.mark.parametrize("change", [(".option seed=3", ".option seed=4"), (".temp 27", ".temp 85")])
def test_run_key_follows_the_header(tmp_path, change):
    points = [(4, 0), (4, 2000)]
    body = ".lib models mos_tt_mismatch\n.option seed=3\n.temp 27\n"
    first = accuracy.run_key(ROOT, *write_inputs(tmp_path / "a", "* tt sample 3\n" + body), points)
    second = accuracy.run_key(ROOT, *write_inputs(tmp_path / "b", "* tt sample 3\n" + body.replace(*change)), points)
    assert first != second


def test_run_key_follows_the_points(tmp_path):
    inputs = write_inputs(tmp_path / "a", "* tt sample 3\n.option seed=3\n")
    assert accuracy.run_key(ROOT, *inputs, [(4, 0)]) != accuracy.run_key(ROOT, *inputs, [(5, 0)])


def test_shared_runs_run_once(tmp_path):
    shared = accuracy.SharedRuns(tmp_path / "store")
    calls = []

    def run():
        calls.append(1)
        return "vout_code4_load0ua = 1.2\n"

    assert shared.log("key", run) == ("vout_code4_load0ua = 1.2\n", False)
    assert shared.log("key", run) == ("vout_code4_load0ua = 1.2\n", True)
    assert shared.log("other", run) == ("vout_code4_load0ua = 1.2\n", False)
    assert len(calls) == 2


def test_shared_runs_keep_no_failed_run(tmp_path):
    shared = accuracy.SharedRuns(tmp_path / "store")

    def failing():
        raise accuracy.BenchError("ngspice exited with 1")

    with pytest.raises(accuracy.BenchError):
        shared.log("key", failing)
    assert shared.log("key", lambda: "again\n") == ("again\n", False)


# settled start

def test_nominal_header():
    header = accuracy.nominal_header((CASES / "header_ss_cold.spice").read_text())
    lines = header.splitlines()
    assert lines[0] == "* nominal"
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in lines
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs" in lines
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss" in lines
    assert "mismatch" not in header and "seed" not in header
    assert ".temp -20" in lines and ".param vdd=1.5" in lines


def test_nominal_header_is_the_same_for_every_sample():
    text = (CASES / "header_ss_cold.spice").read_text()
    other = text.replace("sample 1", "sample 7").replace("seed=1", "seed=7")
    assert accuracy.nominal_header(text) == accuracy.nominal_header(other)
    assert accuracy.nominal_header(text) != accuracy.nominal_header(text.replace(".temp -20", ".temp 85"))


def test_nominal_header_keeps_other_options():
    text = "* tt sample 2\n.option seed=2 method=gear reltol=1e-4\n"
    assert accuracy.nominal_header(text) == "* nominal\n.option method=gear reltol=1e-4\n"


@pytest.mark.parametrize("change", [("mos_ss_mismatch", "mos_ss_stat"), ("res_wcs_mismatch", "rfmos_wcs")])
def test_nominal_header_rejects(change):
    with pytest.raises(accuracy.BenchError):
        accuracy.nominal_header((CASES / "header_ss_cold.spice").read_text().replace(*change))


def test_deck_from_a_settled_start_sets_each_point():
    points = [(4, 0), (4, 2000), (2, 0)]
    text = accuracy.deck(ROOT, pathlib.Path("header.spice"), pathlib.Path("cells.spice"), points,
                         pathlib.Path("state.spice"))
    netlist, control = text.split(".control", 1)
    assert '.include "state.spice"' in netlist
    assert "ven en_source 0 {dvdd}" in netlist and "vrun run_source 0 {dvdd}" in netlist
    sources = {line.split()[0]: line for line in netlist.splitlines() if "pwl(" in line}
    windows = [line.split()[5:7] for line in control.splitlines() if line.startswith("meas tran")]
    assert windows == [["from=14u", "to=15u"], ["from=29u", "to=30u"], ["from=44u", "to=45u"]]
    assert pwl_at(sources["vsel2"], 14.5) == 1.0 and pwl_at(sources["vsel4"], 14.5) == 0.0
    assert pwl_at(sources["vsel4"], 29.5) == 1.0 and pwl_at(sources["iload_ref"], 29.5) == 0.0
    assert pwl_at(sources["vsel4"], 44.5) == 1.0 and pwl_at(sources["iload_ref"], 44.5) == pytest.approx(2e-3)


def test_wake_deck_keeps_the_settled_end():
    text = accuracy.wake_deck(ROOT, pathlib.Path("header.spice"), pathlib.Path("cells.spice"), "wake.raw")
    assert "tran 0.2u 45u 44.6u 0.2u" in text.splitlines()
    assert "write wake.raw" in text.splitlines()
    assert "vsel4 sel4_source 0 pwl(0u 1)" in text


def test_step_limit_keeps_the_start_time():
    assert accuracy.limited("x\ntran 0.2u 45u 44.6u 0.2u\ny", "50n") == "x\ntran 0.2u 45u 44.6u 50n\ny"
    assert accuracy.limited("tran 0.2u 120u", "20n") == "tran 0.2u 120u 0 20n"


@pytest.mark.parametrize(
    "output, returncode, held",
    [
        ("vout_code4_load0ua = 1.2\n", 0, True),
        ("Note: Starting dynamic gmin stepping\nvout_code4_load0ua = 1.2\n", 0, False),
        ("Warning: source stepping failed\n", 0, False),
        ("Note: Transient op started\n", 0, False),
        ("Error: Transient op failed, timestep too small\n", 1, False),
        ("vout_code4_load0ua = 1.2\n", 1, False),
    ],
)
def test_start_held(output, returncode, held):
    assert accuracy.start_held(output, returncode) is held


def test_run_key_follows_the_start(tmp_path):
    inputs = write_inputs(tmp_path / "a", "* tt sample 3\n.option seed=3\n")
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".ic v(vout)=1.2\n")
    second.write_text(".ic v(vout)=1.1\n")
    points = [(4, 0)]
    assert accuracy.run_key(ROOT, *inputs, points, first) != accuracy.run_key(ROOT, *inputs, points, second)
    assert accuracy.run_key(ROOT, *inputs, points, first) != accuracy.run_key(ROOT, *inputs, points)


# ngspice runs

def test_failed_run_raises(tmp_path, fake_ngspice):
    fake_ngspice("Error: no convergence", 1)
    with pytest.raises(accuracy.BenchError, match="exited with 1"):
        accuracy.simulate(tmp_path, "wake", "title\n.end\n")


def test_run_has_no_wall_clock_limit(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("vout = 1.2", 0)
    calls = []
    run = accuracy.subprocess.run

    def recorded(*args, **options):
        calls.append(options)
        return run(*args, **options)

    monkeypatch.setattr(accuracy.subprocess, "run", recorded)
    assert "vout = 1.2" in accuracy.simulate(tmp_path, "wake", "title\n.end\n")
    assert calls and all("timeout" not in options for options in calls)
